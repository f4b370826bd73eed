* LO buffer
.subckt mixer_lo_buffer VDD VSS LOP LON BP BN VLOCM VBN VBQ

* Input termination
XRTP LOP VLOCM VSS rppd w=20u l=3.6u                     $ 50 ohm, half of 100 ohm differential
XRTN LON VLOCM VSS rppd w=20u l=3.6u                     $ 50 ohm

* Limiting pair
XMP DRP LOP TAIL VSS sg13_hv_nmos w=160u l=0.45u ng=16   $ steers 98% of the tail at 0.34 V differential
XMN DRN LON TAIL VSS sg13_hv_nmos w=160u l=0.45u ng=16   $ matches XMP

* Tail
* The cascode hides the sink's drain capacitance from the common source, which
* follows the higher gate at twice the LO rate and would add LO-dependent current.
XMC TAIL VLOCM SINK VSS sg13_hv_nmos w=120u l=0.45u ng=12  $ holds the sink drain at VBN with the bias replica
XMT SINK VBN VSS VSS sg13_lv_nmos w=960u l=1u ng=160        $ 2 mA, forty VBN units

* Loads
XRLP VDD DRP VSS rppd w=10u l=7.2u                       $ 195 ohm, sets A_LO with the tail
XRLN VDD DRN VSS rppd w=10u l=7.2u                       $ matches XRLP

* Coupling to the quad bases
* The bottom plate (MINUS) sits on the low-impedance drain side.
XCCP BP DRN cap_cmim w=40u l=40u                         $ 2.4 pF, about fifteen times the base load
XCCN BN DRP cap_cmim w=40u l=40u                         $ matches XCCP

* Base bias
XRBP VBQ BP VSS rppd w=1u l=38u                          $ 10 kohm, 24 ns with the coupling cap
XRBN VBQ BN VSS rppd w=1u l=38u                          $ matches XRBP

* Wire loads
XCDP DRP VSS cparasitic c=40f
XCDN DRN VSS cparasitic c=40f
XCBP BP VSS cparasitic c=50f
XCBN BN VSS cparasitic c=50f

.ends mixer_lo_buffer
