* Mixer two-tone linearity
.param rf_dbm=-20 lo_dbm=0 iref_ua=50
.param rf_amp={sqrt(0.1*pow(10, rf_dbm/10))}
.include cells/mixer.spice

* Supply, reference and trim code 32
VDD VDD 0 {vdd}
Iref VDD IREF {iref_ua*1u}
Xdut VDD 0 RFP RFN LOP LON IFP IFN IREF VDD 0 0 0 0 0 mixer

* Two RF tones from 50 ohm differential through DC blocks
Vrfp1 RFSP1 0 sin(0 {rf_amp} 870e6)
Vrfp2 RFSP RFSP1 sin(0 {rf_amp} 873e6)
Vrfn1 RFSN1 0 sin(0 {-rf_amp} 870e6)
Vrfn2 RFSN RFSN1 sin(0 {-rf_amp} 873e6)
Rrfp RFSP RFBP 25
Rrfn RFSN RFBN 25
Crfp RFBP RFP 100p
Crfn RFBN RFN 100p

* LO from 50 ohm on each pin through DC blocks
Vlop LOSP 0 sin(0 {sqrt(0.2*pow(10, lo_dbm/10))} 868e6)
Vlon LOSN 0 sin(0 {-sqrt(0.2*pow(10, lo_dbm/10))} 868e6)
Rlop LOSP LOBP 50
Rlon LOSN LOBN 50
Clop LOBP LOP 100p
Clon LOBN LON 100p

* Next baseband stage
Cifp IFP 0 1p
Cifn IFN 0 1p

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
