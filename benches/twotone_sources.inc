* Two-tone stimulus and load
.param code=32 rf_dbm=-20 lo_dbm=0 iref_ua=50 rf_sign=1
.param rf_amp={rf_sign*sqrt(0.1*pow(10, rf_dbm/10))}
.include cells/mixer.spice

* Supply, reference and trim pins from the code
VDD VDD 0 {vdd}
Iref VDD IREF {iref_ua*1u}
Vt5 TRIM5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vt4 TRIM4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt3 TRIM3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt2 TRIM2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt1 TRIM1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt0 TRIM0 0 {vdd*(code - 2*floor(code/2))}
Xdut VDD 0 RFP RFN LOP LON IFP IFN IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 mixer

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
