* Mixer noise figure estimate, quad held

* Blocks of the mixer, with the quad bases held by the testbench
VDD VDD 0 {vdd}
Iref VDD IREF 50u
Xbias VDD 0 IREF VBN VBP VGCM VLOCM mixer_bias
Xgm RFP RFN EP EN VGCM VBN 0 mixer_gm
Xreplica VDD 0 VBN VBP VLOCM VBQ mixer_replica
Xlo VDD 0 LOP LON LOBP LOBN VLOCM VBN VBQ mixer_lo_buffer
Xcore VDD 0 IFP IFN BP BN EP EN VDD 0 0 0 0 0 mixer_core

* Quad held in one switching state around VBQ
Ebp BP HOLDP VBQ 0 1
Ebn BN HOLDN VBQ 0 1
Vholdp HOLDP 0 0.2  $ half of A_LO
Vholdn HOLDN 0 -0.2

* Quiet LO inputs
Rlop LOP LOBP0 50
Rlon LON LOBN0 50
Clop LOBP0 0 100p
Clon LOBN0 0 100p

* RF from a noiseless 50 ohm differential source
Vrf RFS 0 dc 0 ac 1
Erfp RFSP 0 RFS 0 0.5
Erfn RFSN 0 RFS 0 -0.5
Rrfp RFSP RFBP 25 noisy=0
Rrfn RFSN RFBN 25 noisy=0
Crfp RFBP RFP 1u
Crfn RFBN RFN 1u

* Next baseband stage
Cifp IFP 0 1p
Cifn IFN 0 1p

.control
* Hold one state, then the other, at the 5 MHz IF
op
noise v(IFP, IFN) Vrf lin 1 5meg 5meg
setplot noise1
let factor = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
set factor_p = "$&factor"
alter Vholdp dc = -0.2
alter Vholdn dc = 0.2
op
noise v(IFP, IFN) Vrf lin 1 5meg 5meg
setplot noise2
let factor = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
set factor_n = "$&factor"

* Fold the held figure into the double-sideband one of a square-wave switch
let nf_held_db = 10*log10(($factor_p + $factor_n)/2)
let nf_dsb_db = nf_held_db + 10*log10(pi^2/8)
echo "nf_held_db = $&nf_held_db"
echo "nf_dsb_db = $&nf_dsb_db"
.endc
.end
