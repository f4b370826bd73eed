* Mixer noise figure estimate, quad held
.param lo_dbm=0 iref_ua=50
.include cells/mixer.spice

* Supply, reference and trim code 32
VDD VDD 0 {vdd}
Iref VDD IREF {iref_ua*1u}
Xdut VDD 0 RFP RFN LOP LON IFP IFN IREF VDD 0 0 0 0 0 mixer

* RF from a noiseless balanced 50 ohm source
Vrf RFSP RFSN dc 0 ac 1
Rrfp RFSP RFP 25 noisy=0
Rrfn RFSN RFN 25 noisy=0

* LO from a balanced 50 ohm source, stepped to its crest at 1 us
* The coupling caps in the LO buffer are open at DC, so a DC level at the LO pins
* alone would leave both quad bases at VBQ. The operating point is therefore the
* end of a transient, in which the bias settles with the LO balanced and a 1 ns
* step to the crest then reaches the bases through the coupling caps. With the
* two-stage LO buffer, a 50 ps step stopped the transient at fast_hot (timestep
* too small in a quad device at the step's start), and with the narrower
* release switch a 250 ps step did too. The 1 ns step moved the figure at tt
* and slow_cold by 0.02 dB against 250 ps.
Itimer 0 TIMER 1u
Ctimer TIMER 0 1p
Vcrest CREST 0 {2*sqrt(0.2*pow(10, lo_dbm/10))}
Vstate STATE 0 1
Blo LOSP LOSN V = v(CREST) * v(STATE) * min(max((v(TIMER) - 1)/1000e-6, 0), 1)
Rlop LOSP LOP 50
Rlon LOSN LON 50

* Next baseband stage
Cifp IFP 0 1p
Cifn IFN 0 1p

* Keep KLU out, because it breaks .noise
.option sparse

.control
* Take every operating point from the end of a 1.004 us transient
* The DC iterations are skipped, because they would settle the balanced state.
* The point lies 3 ns after the step begins, because ngspice's VBIC model passes the
* conductances of its last time step to the small-signal analysis, and these
* carry the companion of its charges until the step has grown back to its
* limit. The limit is 0.5 ns, because at fast_hot the transient failed with
* 1 ns steps (timestep too small), and 0.5 ns moves the figure by 0.01 dB.
optran 0 0 0 0.5n 1.004u 0

* Hold one state, then the other, at the 5 MHz IF
op
let swing = v(xdut.BP) - v(xdut.BN)
echo "base_diff_p_v = $&swing"
noise v(IFP, IFN) Vrf lin 1 5meg 5meg
let factor = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
set factor_p = "$&factor"
alter Vstate dc = -1
op
let swing = v(xdut.BP) - v(xdut.BN)
echo "base_diff_n_v = $&swing"
noise v(IFP, IFN) Vrf lin 1 5meg 5meg
let factor = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
set factor_n = "$&factor"

* Fold the held figure into the double-sideband one of a square-wave switch
* Both figures are estimates, because ngspice has no periodic noise analysis.
let nf_held_db = 10*log10(($factor_p + $factor_n)/2)
let nf_dsb_db = nf_held_db + 10*log10(pi^2/8)
echo "nf_held_db = $&nf_held_db"
echo "nf_dsb_db = $&nf_dsb_db"
.endc
.end
