* Mixer two-tone differential IM2, fine tolerances
.include benches/twotone_sources.inc

.save v(RFP) v(RFN) v(IFP) v(IFN)
.tran 25p 1.5u 500n 25p

.control
* Tighten the tolerances, because the default ones leave a differential floor
* of about 10 uV at 3 MHz, above the trim's whole effect.
set tolerances = ( reltol=1e-6 abstol=1e-14 vntol=1e-9 )
option $tolerances
set wr_singlescale
set wr_vecnames

* Run with the RF drive upright, then inverted
* The mean of both runs keeps the even-order products and cancels the odd-order
* ones (4 x 870 - 873 - 3 x 868 MHz, for one) that also land at 3 MHz.
run
linearize v(RFP) v(RFN) v(IFP) v(IFN)
let rfd = v(RFP) - v(RFN)
let ifp = v(IFP)
let ifn = v(IFN)
wrdata twotone.dat rfd ifp ifn
alterparam rf_sign=-1
* Set the tolerances again, because reset restores the netlist options
reset
option $tolerances
run
linearize v(RFP) v(RFN) v(IFP) v(IFN)
let rfd = v(RFP) - v(RFN)
let ifp = v(IFP)
let ifn = v(IFN)
wrdata twotone_inverted.dat rfd ifp ifn
.endc
.end
