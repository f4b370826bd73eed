* Two RF tones and the LO
* The amplitudes come from the deck's parameters rf_amp and lo_dbm.
.subckt twotone_drive RFP RFN LOP LON

* RF from 50 ohm differential through DC blocks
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
.ends twotone_drive
