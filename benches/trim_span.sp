* Mixer trim span in differential IM2, fine tolerances
.include benches/twotone_sources.inc
.param code=0

.save v(RFP) v(RFN) v(IFP) v(IFN)
.tran 25p 1.5u 500n 25p

.control
* Tighten the tolerances as in the fine two-tone deck
set tolerances = ( reltol=1e-5 abstol=1e-13 vntol=1e-8 )
option $tolerances
set wr_singlescale
set wr_vecnames

* Run at code 0, then at code 63, both with the RF drive upright
run
linearize v(RFP) v(RFN) v(IFP) v(IFN)
let rfd = v(RFP) - v(RFN)
let ifp = v(IFP)
let ifn = v(IFN)
wrdata span_low.dat rfd ifp ifn
alterparam code=63
* Set the tolerances again, because reset restores the netlist options
reset
option $tolerances
run
linearize v(RFP) v(RFN) v(IFP) v(IFN)
let rfd = v(RFP) - v(RFN)
let ifp = v(IFP)
let ifn = v(IFN)
wrdata span_high.dat rfd ifp ifn
.endc
.end
