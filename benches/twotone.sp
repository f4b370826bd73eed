* Mixer two-tone linearity
.include benches/twotone_sources.inc

* Nodes of the figures only
.save v(RFP) v(RFN) v(IFP) v(IFN) v(xdut.EP) v(xdut.EN) v(xdut.xgm.SP) v(xdut.xgm.SN) v(xdut.VGCM)
.save v(xdut.VBN) v(xdut.VBT) v(xdut.VBTL) v(xdut.xbias.NPS) v(xdut.xbias.NGS) v(xdut.xbias.NLS)
.save v(xdut.xreplica.SINK) v(xdut.xreplica.VBTD) v(xdut.xreplica.KD) v(xdut.xlo.SINK)
.save v(xdut.xlo.T1) v(xdut.xlo.G1) v(xdut.xlo.NR) v(xdut.xlo.RS) v(xdut.BP) v(xdut.BN)

.tran 25p 1.5u 500n 25p

.control
run

* Peak VCE of the quad over the window
let vce_p1 = vecmax(v(IFP) - v(xdut.EP))
let vce_n1 = vecmax(v(IFN) - v(xdut.EP))
let vce_p2 = vecmax(v(IFP) - v(xdut.EN))
let vce_n2 = vecmax(v(IFN) - v(xdut.EN))
let vce_peak_v = max(max(vce_p1, vce_n1), max(vce_p2, vce_n2))
echo "vce_peak_v = $&vce_peak_v"

* Largest voltage across an lv device
.include benches/lv_pairs.inc
let lv_pair_max_v = 0
foreach pair $lv_pairs
  let lv_pair_max_v = max(lv_pair_max_v, vecmax(abs(v($pair))))
end
echo "lv_pair_max_v = $&lv_pair_max_v"

* Tones on a uniform grid
linearize v(RFP) v(RFN) v(IFP) v(IFN) v(xdut.BP) v(xdut.BN)
let rfd = v(RFP) - v(RFN)
let ifp = v(IFP)
let ifn = v(IFN)
set wr_singlescale
set wr_vecnames
wrdata twotone.dat rfd ifp ifn

* Write the LO at the quad bases
let lod = v(xdut.BP) - v(xdut.BN)
wrdata lo.dat lod
.endc
.end
