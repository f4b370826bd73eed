* Mixer idle operating point, supply ramped from zero
.param lo_dbm=0 iref_ua=50 iref_delay_ns=0
.include cells/mixer.spice

* Supply ramp, reference and trim code 32
VDD VDD 0 pwl(0 0 100n {vdd})
Iref VDD IREF pwl(0 0 {iref_delay_ns*1n+1n} 0 {iref_delay_ns*1n+20n} {iref_ua*1u})
Xdut VDD 0 RFP RFN LOP LON IFP IFN IREF VDD 0 0 0 0 0 mixer

* RF source quiet, 50 ohm differential through DC blocks
* The DC blocks are 10 pF here, so that the bias charges them within the run.
* They cost the LO 0.15 dB at the pins.
Rrfp RFP RFBP 25
Rrfn RFN RFBN 25
Crfp RFBP 0 10p
Crfn RFBN 0 10p

* LO from 50 ohm on each pin through DC blocks
Vlop LOSP 0 sin(0 {sqrt(0.2*pow(10, lo_dbm/10))} 868e6)
Vlon LOSN 0 sin(0 {-sqrt(0.2*pow(10, lo_dbm/10))} 868e6)
Rlop LOSP LOBP 50
Rlon LOSN LOBN 50
Clop LOBP LOP 10p
Clon LOBN LON 10p

* Next baseband stage
Cifp IFP 0 1p
Cifn IFN 0 1p

* Nodes of the figures only
.save i(VDD) v(IFP) v(IFN) v(RFP) v(RFN) v(xdut.EP) v(xdut.EN) v(xdut.xgm.SP) v(xdut.xgm.SN) v(xdut.VBN) v(xdut.VGCM)
.save v(xdut.xbias.NPS) v(xdut.xbias.NGS) v(xdut.xbias.NLS) v(xdut.xreplica.TAP) v(xdut.xlo.SINK)

* Integrate with the trapezoidal rule at trtol 10, which needs about a third
* fewer time points than gear. A mismatch sample's offset then moves by up to
* 0.08 mV, less than gear's own error against trtol 1, and m1_vds_min_v can
* read up to 4 mV higher.
.option method=trap trtol=10

* Stop 0.95 us after the reference arrives. VBQ and the quad bases settle with a
* time constant near 50 ns, which leaves the figures within 0.02% and 1.2 mV of
* their final values.
.tran 50p {0.95u + iref_delay_ns*1n} 0 50p

.control
run

* Settled window of 100 LO periods
let t_end = vecmax(time)
let t_start = t_end - 100/868e6
meas tran idd_avg avg i(VDD) from=$&t_start to=$&t_end
let offset = v(IFP) - v(IFN)
meas tran offset_avg avg offset from=$&t_start to=$&t_end
meas tran collector_avg avg v(IFP) from=$&t_start to=$&t_end
meas tran collector_n_avg avg v(IFN) from=$&t_start to=$&t_end
meas tran emitter_p_avg avg v(xdut.EP) from=$&t_start to=$&t_end
meas tran emitter_n_avg avg v(xdut.EN) from=$&t_start to=$&t_end
let idd_ma = -1000*idd_avg
let offset_mv = 1000*offset_avg
let vce_avg_v = (collector_avg + collector_n_avg - emitter_p_avg - emitter_n_avg)/2
echo "idd_ma = $&idd_ma"
echo "offset_mv = $&offset_mv"
echo "vce_avg_v = $&vce_avg_v"

* Headroom of M1 and M2 in the window
let vds_p = v(xdut.EP) - v(xdut.xgm.SP)
let vds_n = v(xdut.EN) - v(xdut.xgm.SN)
meas tran vds_p_min min vds_p from=$&t_start to=$&t_end
meas tran vds_n_min min vds_n from=$&t_start to=$&t_end
let m1_vds_min_v = min(vds_p_min, vds_n_min)
echo "m1_vds_min_v = $&m1_vds_min_v"

* Largest voltage across an lv device over the whole run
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
.endc
.end
