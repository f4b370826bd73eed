* Two-tone stimulus and load
.param code=32 rf_dbm=-20 lo_dbm=0 iref_ua=50 rf_sign=1
.param rf_amp={rf_sign*sqrt(0.1*pow(10, rf_dbm/10))}
.include cells/mixer.spice
.include benches/trim_pins.inc
.include benches/twotone_drive.inc

* Supply, reference and trim pins from the code
VDD VDD 0 {vdd}
Iref VDD IREF {iref_ua*1u}
Xtrim TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_pins code={code}
Xdut VDD 0 RFP RFN LOP LON IFP IFN IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 mixer

* Two RF tones and the LO through DC blocks
Xdrive RFP RFN LOP LON twotone_drive

* Next baseband stage
Cifp IFP 0 1p
Cifn IFN 0 1p
