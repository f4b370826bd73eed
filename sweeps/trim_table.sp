* Trim load change at one code
.param code=32

* Core with the quad held off
VDD VDD 0 {vdd}
Xcore VDD 0 IFP IFN 0 0 0 0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 mixer_core

* Trim pins from the code
Vt5 TRIM5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vt4 TRIM4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt3 TRIM3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt2 TRIM2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt1 TRIM1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt0 TRIM0 0 {vdd*(code - 2*floor(code/2))}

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
