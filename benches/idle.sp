* Mixer idle operating point, supply ramped from zero
.param lo_dbm=0 iref_ua=50 iref_delay_ns=0 iref_pause_ns=0
.include cells/mixer.spice

* Supply ramp, reference and trim code 32
* A pause in iref_pause_ns takes the reference away 1 us after it arrives,
* with the supply up, and brings it back.
.param iref_on={iref_delay_ns*1n + 20n}
.param iref_off={iref_on + 1u}
VDD VDD 0 pwl(0 0 100n {vdd})
Iref VDD IREF pwl(0 0 {iref_delay_ns*1n+1n} 0 {iref_on} {iref_ua*1u} {iref_off} {iref_ua*1u}
+ {iref_off + 20n} {(1 - min(1, iref_pause_ns))*iref_ua*1u}
+ {iref_off + 21n + iref_pause_ns*1n} {(1 - min(1, iref_pause_ns))*iref_ua*1u}
+ {iref_off + 41n + iref_pause_ns*1n} {iref_ua*1u})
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

* Sense copy of one instance of each quad device
* Each copy is driven from its device's own nodes, so it carries one
* instance's current without loading the core, whatever its netlist names.
Ec1 C1 0 IFP 0 1
Eb1 B1 0 xdut.BP 0 1
Ee1 E1 0 xdut.EP 0 1
Vc1 C1 C1S 0
Xq1 C1S B1 E1 0 npn13G2
Ec2 C2 0 IFN 0 1
Eb2 B2 0 xdut.BN 0 1
Ee2 E2 0 xdut.EP 0 1
Vc2 C2 C2S 0
Xq2 C2S B2 E2 0 npn13G2
Ec3 C3 0 IFP 0 1
Eb3 B3 0 xdut.BN 0 1
Ee3 E3 0 xdut.EN 0 1
Vc3 C3 C3S 0
Xq3 C3S B3 E3 0 npn13G2
Ec4 C4 0 IFN 0 1
Eb4 B4 0 xdut.BP 0 1
Ee4 E4 0 xdut.EN 0 1
Vc4 C4 C4S 0
Xq4 C4S B4 E4 0 npn13G2

* Nodes of the figures only
.save i(VDD) v(IFP) v(IFN) v(RFP) v(RFN) v(xdut.EP) v(xdut.EN) v(xdut.xgm.SP) v(xdut.xgm.SN) v(xdut.VGCM)
.save v(xdut.VBN) v(xdut.VBT) v(xdut.VBTL) v(xdut.xbias.NPS) v(xdut.xbias.NGS) v(xdut.xbias.NLS)
.save v(xdut.xreplica.SINK) v(xdut.xreplica.VBTD) v(xdut.xreplica.KD) v(xdut.xlo.SINK)
.save v(xdut.xlo.T1) v(xdut.xlo.G1) v(xdut.xlo.NR) v(xdut.xlo.RS)
.save i(Vc1) i(Vc2) i(Vc3) i(Vc4) v(C1) v(E1) v(C2) v(E2) v(C3) v(E3) v(C4) v(E4)

* Integrate with the trapezoidal rule at trtol 10, which needs about a third
* fewer time points than gear. A mismatch sample's offset then moves by up to
* 0.08 mV, less than gear's own error against trtol 1, and m1_vds_min_v can
* read up to 4 mV higher.
.option method=trap trtol=10

* Stop 1.45 us after the reference last arrives. The tails wait for VBQ and
* the LO tail follows them, which leaves the supply current within 1% of its
* final value at tt and 2% at slow_cold.
.tran 50p {iref_on + 1.43u + min(1, iref_pause_ns)*(1.041u + iref_pause_ns*1n)} 0 50p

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
.include benches/lv_pairs.inc
let lv_pair_max_v = 0
foreach pair $lv_pairs
  let lv_pair_max_v = max(lv_pair_max_v, vecmax(abs(v($pair))))
end
echo "lv_pair_max_v = $&lv_pair_max_v"

* Largest quad VCE while the device carries over 10 uA an instance
let vce_on_max_v = 0
let quad_current_max = 0
foreach device 1 2 3 4
  let conducting = i(Vc$device) gt 10u
  let vce_on_max_v = max(vce_on_max_v, vecmax(conducting*(v(C$device) - v(E$device))))
  let quad_current_max = max(quad_current_max, vecmax(i(Vc$device)))
end
if quad_current_max gt 10u
  echo "vce_on_max_v = $&vce_on_max_v"
end
.endc
.end
