* Mixer trim span on two copies in one netlist
.param code_a=0 code_b=63 rf_dbm=-20 lo_dbm=0 iref_ua=50
.param rf_amp={sqrt(0.1*pow(10, rf_dbm/10))}
.param lo_amp={sqrt(0.2*pow(10, lo_dbm/10))}
.include cells/mixer.spice

* Ideal supply, the only source both copies share
VDD VDD 0 {vdd}

* Copy A reference and trim pins
Iref_a VDD IREF_A {iref_ua*1u}
Vt5_a TRIM5_A 0 {vdd*(floor(code_a/32) - 2*floor(code_a/64))}
Vt4_a TRIM4_A 0 {vdd*(floor(code_a/16) - 2*floor(code_a/32))}
Vt3_a TRIM3_A 0 {vdd*(floor(code_a/8) - 2*floor(code_a/16))}
Vt2_a TRIM2_A 0 {vdd*(floor(code_a/4) - 2*floor(code_a/8))}
Vt1_a TRIM1_A 0 {vdd*(floor(code_a/2) - 2*floor(code_a/4))}
Vt0_a TRIM0_A 0 {vdd*(code_a - 2*floor(code_a/2))}
XA VDD 0 RFP_A RFN_A LOP_A LON_A IFP_A IFN_A IREF_A TRIM5_A TRIM4_A TRIM3_A TRIM2_A TRIM1_A TRIM0_A mixer

* Copy A RF tones through DC blocks
Vrfp1_a RFSP1_A 0 sin(0 {rf_amp} 870e6)
Vrfp2_a RFSP_A RFSP1_A sin(0 {rf_amp} 873e6)
Vrfn1_a RFSN1_A 0 sin(0 {-rf_amp} 870e6)
Vrfn2_a RFSN_A RFSN1_A sin(0 {-rf_amp} 873e6)
Rrfp_a RFSP_A RFBP_A 25
Rrfn_a RFSN_A RFBN_A 25
Crfp_a RFBP_A RFP_A 100p
Crfn_a RFBN_A RFN_A 100p

* Copy A LO through DC blocks
Vlop_a LOSP_A 0 sin(0 {lo_amp} 868e6)
Vlon_a LOSN_A 0 sin(0 {-lo_amp} 868e6)
Rlop_a LOSP_A LOBP_A 50
Rlon_a LOSN_A LOBN_A 50
Clop_a LOBP_A LOP_A 100p
Clon_a LOBN_A LON_A 100p

* Copy A baseband load
Cifp_a IFP_A 0 1p
Cifn_a IFN_A 0 1p

* Copy B reference and trim pins
Iref_b VDD IREF_B {iref_ua*1u}
Vt5_b TRIM5_B 0 {vdd*(floor(code_b/32) - 2*floor(code_b/64))}
Vt4_b TRIM4_B 0 {vdd*(floor(code_b/16) - 2*floor(code_b/32))}
Vt3_b TRIM3_B 0 {vdd*(floor(code_b/8) - 2*floor(code_b/16))}
Vt2_b TRIM2_B 0 {vdd*(floor(code_b/4) - 2*floor(code_b/8))}
Vt1_b TRIM1_B 0 {vdd*(floor(code_b/2) - 2*floor(code_b/4))}
Vt0_b TRIM0_B 0 {vdd*(code_b - 2*floor(code_b/2))}
XB VDD 0 RFP_B RFN_B LOP_B LON_B IFP_B IFN_B IREF_B TRIM5_B TRIM4_B TRIM3_B TRIM2_B TRIM1_B TRIM0_B mixer

* Copy B RF tones through DC blocks
Vrfp1_b RFSP1_B 0 sin(0 {rf_amp} 870e6)
Vrfp2_b RFSP_B RFSP1_B sin(0 {rf_amp} 873e6)
Vrfn1_b RFSN1_B 0 sin(0 {-rf_amp} 870e6)
Vrfn2_b RFSN_B RFSN1_B sin(0 {-rf_amp} 873e6)
Rrfp_b RFSP_B RFBP_B 25
Rrfn_b RFSN_B RFBN_B 25
Crfp_b RFBP_B RFP_B 100p
Crfn_b RFBN_B RFN_B 100p

* Copy B LO through DC blocks
Vlop_b LOSP_B 0 sin(0 {lo_amp} 868e6)
Vlon_b LOSN_B 0 sin(0 {-lo_amp} 868e6)
Rlop_b LOSP_B LOBP_B 50
Rlon_b LOSN_B LOBN_B 50
Clop_b LOBP_B LOP_B 100p
Clon_b LOBN_B LON_B 100p

* Copy B baseband load
Cifp_b IFP_B 0 1p
Cifn_b IFN_B 0 1p

.save v(RFP_A) v(RFN_A) v(IFP_A) v(IFN_A) v(RFP_B) v(RFN_B) v(IFP_B) v(IFN_B)
.tran 25p 1.5u 500n 25p

.control
* Run both copies at the configuration's tolerances
* The copies take the same time steps, and most of the numerical error of the
* differential IM2 is common to them and drops out of the half span.
run
linearize v(RFP_A) v(RFN_A) v(IFP_A) v(IFN_A) v(RFP_B) v(RFN_B) v(IFP_B) v(IFN_B)
set wr_singlescale
set wr_vecnames

* Write copy A
let rfd = v(RFP_A) - v(RFN_A)
let ifp = v(IFP_A)
let ifn = v(IFN_A)
wrdata pair_a.dat rfd ifp ifn

* Write copy B
let rfd = v(RFP_B) - v(RFN_B)
let ifp = v(IFP_B)
let ifn = v(IFN_B)
wrdata pair_b.dat rfd ifp ifn
.endc
.end
