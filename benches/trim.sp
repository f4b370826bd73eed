* Trim array, all codes in DC
.include benches/trim_pins.inc

* Core with the quad held off
VDD VDD 0 {vdd}
Xcore VDD 0 IFP IFN 0 0 0 0 T5 T4 T3 T2 T1 T0 mixer_core

* Code counter and pin levels
Vcode CODE 0 0
Xtrim CODE T5 T4 T3 T2 T1 T0 trim_pins_swept

* Test current through each load
Ip IFP 0 1m
In IFN 0 1m

.dc Vcode 0 63 1

.control
run
let rp = (v(VDD) - v(IFP))/1m
let rn = (v(VDD) - v(IFN))/1m
let balance = rn[32]
let steps = (rp[1,63] - rp[0,62])/balance*100
let step_max_pct = vecmax(abs(steps))
let step_min_pct = vecmin(steps)
let range_up_pct = (rp[63] - balance)/balance*100
let range_down_pct = (balance - rp[0])/balance*100
let balance_error_pct = (rp[32] - balance)/balance*100
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "range_up_pct = $&range_up_pct"
echo "range_down_pct = $&range_down_pct"
echo "balance_error_pct = $&balance_error_pct"
echo "load_ohm = $&balance"
.endc
.end
