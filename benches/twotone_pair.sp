* Mixer trim span on two copies in one netlist
.param code_a=0 code_b=63 rf_dbm=-20 lo_dbm=0 iref_ua=50
.param rf_amp={sqrt(0.1*pow(10, rf_dbm/10))}
.include cells/mixer.spice
.include benches/trim_pins.inc
.include benches/twotone_drive.inc

* Ideal supply, the only source both copies share
VDD VDD 0 {vdd}

* Copy A
Iref_a VDD IREF_A {iref_ua*1u}
Xtrim_a TRIM5_A TRIM4_A TRIM3_A TRIM2_A TRIM1_A TRIM0_A trim_pins code={code_a}
XA VDD 0 RFP_A RFN_A LOP_A LON_A IFP_A IFN_A IREF_A TRIM5_A TRIM4_A TRIM3_A TRIM2_A TRIM1_A TRIM0_A mixer
Xdrive_a RFP_A RFN_A LOP_A LON_A twotone_drive
Cifp_a IFP_A 0 1p
Cifn_a IFN_A 0 1p

* Copy B
Iref_b VDD IREF_B {iref_ua*1u}
Xtrim_b TRIM5_B TRIM4_B TRIM3_B TRIM2_B TRIM1_B TRIM0_B trim_pins code={code_b}
XB VDD 0 RFP_B RFN_B LOP_B LON_B IFP_B IFN_B IREF_B TRIM5_B TRIM4_B TRIM3_B TRIM2_B TRIM1_B TRIM0_B mixer
Xdrive_b RFP_B RFN_B LOP_B LON_B twotone_drive
Cifp_b IFP_B 0 1p
Cifn_b IFN_B 0 1p

.save v(RFP_A) v(RFN_A) v(IFP_A) v(IFN_A) v(RFP_B) v(RFN_B) v(IFP_B) v(IFN_B) v(xa.BP) v(xa.BN)
.tran 25p 1.5u 500n 25p

.control
* Run both copies at the configuration's tolerances
* The copies take the same time steps, and most of the numerical error of the
* differential IM2 is common to them and drops out of the half span.
run
linearize v(RFP_A) v(RFN_A) v(IFP_A) v(IFN_A) v(RFP_B) v(RFN_B) v(IFP_B) v(IFN_B) v(xa.BP) v(xa.BN)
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

* Write the LO at copy A's quad bases
let lod = v(xa.BP) - v(xa.BN)
wrdata lo.dat lod
.endc
.end
