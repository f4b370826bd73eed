* Mixer idle operating point, and the transitions of its supply and reference
.param lo_dbm=0 iref_ua=50 iref_delay_ns=0 iref_pause_ns=0 ramp=0
.include cells/mixer.spice

* Supply, reference and trim code 32
* With ramp = 0 the run starts from the operating point, supply and reference
* up. With ramp = 1 the supply rises from zero in 100 ns and the reference
* arrives iref_delay_ns later. In a run from the operating point, a pause takes
* the reference away in 20 ns from 150 ns on, holds it off for iref_pause_ns,
* and brings it back in 20 ns.
VDD VDD 0 pwl(0 {(1 - ramp)*vdd} 100n {vdd})
Iref VDD IREF pwl(0 {(1 - ramp)*iref_ua*1u} {iref_delay_ns*1n + 1n} {(1 - ramp)*iref_ua*1u}
+ {iref_delay_ns*1n + 20n} {iref_ua*1u} {iref_delay_ns*1n + 150n} {iref_ua*1u}
+ {iref_delay_ns*1n + 170n} {(1 - min(1, iref_pause_ns))*iref_ua*1u}
+ {iref_delay_ns*1n + 171n + iref_pause_ns*1n} {(1 - min(1, iref_pause_ns))*iref_ua*1u}
+ {iref_delay_ns*1n + 191n + iref_pause_ns*1n} {iref_ua*1u})
Xdut VDD 0 RFP RFN LOP LON IFP IFN IREF VDD 0 0 0 0 0 mixer

* Start Newton near the quad's typical operating point
* From zero some mismatch samples found no operating point, because the HBT
* model's temperature goes NaN in the first iterations, and a hint on the
* release nodes alone failed at ss, -40 C and 2.625 V. A ramp starts at 0 V,
* where the operating point is unique, so the hint changes nothing there.
.nodeset v(xdut.VBQ)=1.75 v(xdut.BP)=1.75 v(xdut.BN)=1.75 v(xdut.EP)=1.17 v(xdut.EN)=1.17 v(IFP)=1.97 v(IFN)=1.97

* Kind of run, read by the control section: 0 for the operating point,
* 1 for a run through a transition
Vkind KIND 0 {min(1, ramp + min(1, iref_pause_ns))}

* RF source quiet, 50 ohm differential through DC blocks
Rrfp RFP RFBP 25
Rrfn RFN RFBN 25
Crfp RFBP 0 10p
Crfn RFBN 0 10p

* LO from 50 ohm on each pin through DC blocks
* The DC blocks are 10 pF here, so that the bias charges them within a ramp.
* They cost the LO 0.15 dB at the pins.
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
.save i(Vc1) i(Vc2) i(Vc3) i(Vc4) v(C1) v(E1) v(C2) v(E2) v(C3) v(E3) v(C4) v(E4) v(KIND)

* Integrate with the trapezoidal rule at trtol 10, which needs about a third
* fewer time points than gear, and at reltol 1e-3, which took another third off
* the CPU time of reltol 1e-4. Against reltol 1e-4 a mismatch sample's offset moved by
* 0.002 mV, the supply current by under 0.01% and the peaks of a supply ramp
* by under 0.1 mV (tt, extracted core, scratch runs). In the settled state the
* LO's crests are sampled more coarsely, and the largest lv pair voltage read
* 3 mV lower.
.option method=trap trtol=10 reltol=1e-3

* Stop times
* From the operating point the run stops after 250 ns, which leaves the
* supply current 0.5% above its value after 3 us and a sample's offset within
* 0.003 mV of it (tt, extracted core). A transition is followed for 800 ns
* after the reference last arrives, and a supply ramp with the reference on
* time for 600 ns. In scratch runs of 1.43 us at every corner, at -40 and
* 125 C, the quad's largest VCE came at most 340 ns after the reference on a
* ramp and at most 570 ns after it when late or back from a pause, its largest
* VCE later than 500 and 700 ns lay at least 0.28 V lower and falling, and the
* lv pairs' envelope stayed within 2 mV of its settled level from 500 ns on.
* With the reference absent the figures equalled those of 1.45 us runs.
.tran 50p {ramp*(iref_delay_ns*1n + 620n + 200n*min(1, iref_delay_ns)) + (1 - ramp)*(min(1, iref_pause_ns)*(991n + iref_pause_ns*1n) + (1 - min(1, iref_pause_ns))*250n)} 0 50p

.control
run

* The figures of the operating point come from a run that starts there, and
* the headroom figures from a run through a transition.
let transition = v(KIND)[0] gt 0.5
let t_end = vecmax(time)
let t_start = t_end - 100/868e6

if transition eq 0
  * Settled window of 100 LO periods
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
end

if transition eq 1
  * Largest voltage across an lv device over the whole run
  .include benches/lv_pairs.inc
  let lv_env = 0*time
  foreach pair $lv_pairs
    let across = abs(v($pair))
    let lv_env = (across gt lv_env)*across + (across le lv_env)*lv_env
  end
  let lv_pair_max_v = vecmax(lv_env)
  echo "lv_pair_max_v = $&lv_pair_max_v"

  * Largest quad VCE while the device carries over 10 uA an instance
  * The figure stands only where the run has outlasted its peak: the largest
  * VCE in the last 100 LO periods must lie 50 mV below it.
  let vce_env = 0*time
  let quad_current_max = 0
  foreach device 1 2 3 4
    let vce_on = (i(Vc$device) gt 10u)*(v(C$device) - v(E$device))
    let vce_env = (vce_on gt vce_env)*vce_on + (vce_on le vce_env)*vce_env
    let quad_current_max = max(quad_current_max, vecmax(i(Vc$device)))
  end
  let vce_on_max_v = vecmax(vce_env)
  meas tran vce_last max vce_env from=$&t_start to=$&t_end
  if quad_current_max gt 10u
    if vce_last lt vce_on_max_v - 0.05
      echo "vce_on_max_v = $&vce_on_max_v"
    else
      echo "vce_on_max_v undecided: $&vce_last V in the last window against $&vce_on_max_v V"
    end
  end
end
.endc
.end
