* Model blocks, nominal devices
.include cells/mixer.spice
.include benches/trim_pins.inc
VDD VDD 0 {vdd}

* Whole mixer at rest for the emitter level, code 32
Iref VDD IREF 50u
Xmixer VDD 0 RFPM RFNM LOPM LONM IFPM IFNM IREF VDD 0 0 0 0 0 mixer

* Transconductor with its own bias, drains held at the emitter level
Iref2 VDD IREF2 50u
Xbias VDD 0 IREF2 VBN VBP VGCM VLOCM mixer_bias
Xgm RFP RFN EP EN VGCM VBN 0 mixer_gm
Vin RFP VGCM 0
Ein RFN VGCM VGCM RFP 1
Vep EP 0 0.8
Ven EN 0 0.8

* Core with the quad off for the trim table
Xcore VDD 0 IFPC IFNC 0 0 0 0 T5 T4 T3 T2 T1 T0 mixer_core
Vcode CODE 0 0
Xtrim CODE T5 T4 T3 T2 T1 T0 trim_pins_swept
Ip IFPC 0 1m
In IFNC 0 1m

.control
set wr_singlescale
set wr_vecnames

* Hold the drains at the emitter level of the whole mixer
op
let emitter = (v(xmixer.EP) + v(xmixer.EN))/2
alter vep dc = $&emitter
alter ven dc = $&emitter
echo "emitter_v = $&emitter"

* Sweep the differential drive of the transconductor
dc vin -0.05 0.05 0.0025
let vd = 2*v(RFP) - 2*v(VGCM)
let ip = -i(vep)
let in = -i(ven)
wrdata gm.dat vd ip in

* Sweep the code for the trim table
dc vcode 0 63 1
let rp = (v(VDD) - v(IFPC))/1m
let rn = (v(VDD) - v(IFNC))/1m
wrdata trim.dat rp rn
.endc
.end
