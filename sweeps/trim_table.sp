* Trim load change at one code
.param code=32
.include benches/trim_pins.inc

* Core with the quad held off
VDD VDD 0 {vdd}
Xcore VDD 0 IFP IFN 0 0 0 0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 mixer_core

* Trim pins from the code
Xtrim TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_pins code={code}

* Test current through each load
Ip IFP 0 1m
In IFN 0 1m

.op

.control
run

* Change of RL_P against RL_N, which the fixed array holds at code 32
let load_change_pct = (v(IFN) - v(IFP))/(v(VDD) - v(IFN))*100
echo "load_change_pct = $&load_change_pct"
.endc
.end
