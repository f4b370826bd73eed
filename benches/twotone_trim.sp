* Mixer trim code search on the differential IM2
.param step_re_uv=0 step_im_uv=0
.include benches/twotone_sources.inc

* IM2 change per code step, carried into the control section
Vstepre STEPRE 0 {step_re_uv}
Rstepre STEPRE 0 1k
Vstepim STEPIM 0 {step_im_uv}
Rstepim STEPIM 0 1k

.save v(RFP) v(RFN) v(IFP) v(IFN) v(STEPRE) v(STEPIM)
.tran 25p 1.5u 500n 25p

.control
set tolerances = ( reltol=1e-6 abstol=1e-14 vntol=1e-9 )
option $tolerances
set wr_singlescale
set wr_vecnames

* Measure at code 32 with the RF drive upright, then inverted
run
linearize v(RFP) v(RFN) v(IFP) v(IFN) v(STEPRE) v(STEPIM)
let rfd = v(RFP) - v(RFN)
let ifp = v(IFP)
let ifn = v(IFN)
wrdata untrimmed.dat rfd ifp ifn
* Leave out the closing sample, which repeats the phase of the first and would
* let the IF offset and tones leak about 1 uV into the bin
let last = length(ifp) - 2
let ifd = ifp[0,$&last] - ifn[0,$&last]
let window = time[0,$&last]
let upright_re = 2e6*mean(ifd*cos(2*pi*3e6*window))
let upright_im = -2e6*mean(ifd*sin(2*pi*3e6*window))
let step_re = v(STEPRE)[0]
let step_im = v(STEPIM)[0]
set upright_re = "$&upright_re"
set upright_im = "$&upright_im"
set step_re = "$&step_re"
set step_im = "$&step_im"
alterparam rf_sign=-1
* Set the tolerances again, because reset restores the netlist options
reset
option $tolerances
run
linearize v(RFP) v(RFN) v(IFP) v(IFN)
let rfd = v(RFP) - v(RFN)
let ifp = v(IFP)
let ifn = v(IFN)
wrdata untrimmed_inverted.dat rfd ifp ifn
let last = length(ifp) - 2
let ifd = ifp[0,$&last] - ifn[0,$&last]
let window = time[0,$&last]
let even_re = ($upright_re + 2e6*mean(ifd*cos(2*pi*3e6*window)))/2
let even_im = ($upright_im - 2e6*mean(ifd*sin(2*pi*3e6*window)))/2

* Project the even IM2 on the step and take the nearest code
let steps = (even_re*($step_re) + even_im*($step_im))/(($step_re)*($step_re) + ($step_im)*($step_im))
let best_code = max(0, min(63, floor(32.5 - steps)))
echo "best_code = $&best_code"

* Measure at that code, upright only
* The odd-order part of the upright run is taken from the pair at code 32.
alterparam rf_sign=1
alterparam code=$&best_code
reset
option $tolerances
run
linearize v(RFP) v(RFN) v(IFP) v(IFN)
let rfd = v(RFP) - v(RFN)
let ifp = v(IFP)
let ifn = v(IFN)
wrdata trimmed.dat rfd ifp ifn
.endc
.end
