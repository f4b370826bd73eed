* Trim pins from the code
.func trim_level(value, weight) {vdd*(floor(value/weight) - 2*floor(value/(2*weight)))}

* Code as a parameter, for a deck at one code
.subckt trim_pins TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 code=32
Vt5 TRIM5 0 {trim_level(code, 32)}
Vt4 TRIM4 0 {trim_level(code, 16)}
Vt3 TRIM3 0 {trim_level(code, 8)}
Vt2 TRIM2 0 {trim_level(code, 4)}
Vt1 TRIM1 0 {trim_level(code, 2)}
Vt0 TRIM0 0 {trim_level(code, 1)}
.ends trim_pins

* Code as a node, for a DC sweep
* The pins stay ideal sources in the subcircuit above, because behavioural
* ones change the two-tone results in the last printed digit.
.subckt trim_pins_swept CODE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Bt5 TRIM5 0 V = trim_level(v(CODE) + 0.5, 32)
Bt4 TRIM4 0 V = trim_level(v(CODE) + 0.5, 16)
Bt3 TRIM3 0 V = trim_level(v(CODE) + 0.5, 8)
Bt2 TRIM2 0 V = trim_level(v(CODE) + 0.5, 4)
Bt1 TRIM1 0 V = trim_level(v(CODE) + 0.5, 2)
Bt0 TRIM0 0 V = trim_level(v(CODE) + 0.5, 1)
.ends trim_pins_swept
