* Mixer two-tone linearity
.include benches/twotone_sources.inc

* Nodes of the figures only
.save v(RFP) v(RFN) v(IFP) v(IFN) v(xdut.EP) v(xdut.EN) v(xdut.xgm.SP) v(xdut.xgm.SN) v(xdut.VBN) v(xdut.VGCM)
.save v(xdut.xbias.NPS) v(xdut.xbias.NGS) v(xdut.xbias.NLS) v(xdut.xreplica.TAP) v(xdut.xlo.SINK)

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
set lv_pairs = ( xdut.ep xdut.en rfp rfn xdut.xgm.sp xdut.xgm.sn xdut.vbn xdut.vgcm )
set lv_pairs = ( $lv_pairs xdut.xbias.nps xdut.xbias.ngs xdut.xbias.nls xdut.xreplica.tap xdut.xlo.sink )
set lv_pairs = ( $lv_pairs xdut.ep,xdut.xgm.sp xdut.en,xdut.xgm.sn rfp,xdut.xgm.sp rfn,xdut.xgm.sn )
set lv_pairs = ( $lv_pairs xdut.ep,rfp xdut.en,rfn xdut.xgm.sp,xdut.vbn xdut.xgm.sn,xdut.vbn )
set lv_pairs = ( $lv_pairs xdut.xbias.nps,xdut.vbn xdut.vgcm,xdut.xbias.ngs xdut.xbias.ngs,xdut.vbn )
set lv_pairs = ( $lv_pairs xdut.xbias.nls,xdut.vbn xdut.xreplica.tap,xdut.vbn xdut.xlo.sink,xdut.vbn )
let lv_pair_max_v = 0
foreach pair $lv_pairs
  let lv_pair_max_v = max(lv_pair_max_v, vecmax(abs(v($pair))))
end
echo "lv_pair_max_v = $&lv_pair_max_v"

* Tones on a uniform grid
linearize v(RFP) v(RFN) v(IFP) v(IFN)
let rfd = v(RFP) - v(RFN)
let ifp = v(IFP)
let ifn = v(IFN)
set wr_singlescale
set wr_vecnames
wrdata twotone.dat rfd ifp ifn
.endc
.end
