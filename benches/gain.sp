* Mixer conversion gain, one tone
.param rf_dbm=-40 lo_dbm=0 iref_ua=50
.param rf_amp={sqrt(0.1*pow(10, rf_dbm/10))}
.include cells/mixer.spice

* Supply, reference and trim code 32
VDD VDD 0 {vdd}
Iref VDD IREF {iref_ua*1u}
Xdut VDD 0 RFP RFN LOP LON IFP IFN IREF VDD 0 0 0 0 0 mixer

* RF from 50 ohm differential through DC blocks
Vrfp RFSP 0 sin(0 {rf_amp} 870e6)
Vrfn RFSN 0 sin(0 {-rf_amp} 870e6)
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

.save v(RFP) v(RFN) v(IFP) v(IFN)
.tran 25p 800n 300n 25p

.control
run
linearize v(RFP) v(RFN) v(IFP) v(IFN)
let rfd = v(RFP) - v(RFN)
let ifp = v(IFP)
let ifn = v(IFN)
set wr_singlescale
set wr_vecnames
wrdata gain.dat rfd ifp ifn
.endc
.end
