* LO buffer
.subckt mixer_lo_buffer VDD VSS LOP LON BP BN VLOCM VBN VBQ

* Input termination
XRTP LOP VLOCM VSS rppd w=20u l=3.6u                     $ 50 ohm, half of 100 ohm differential
XRTN LON VLOCM VSS rppd w=20u l=3.6u                     $ 50 ohm

* Preamplifier
* A single hv pair does not limit at -3 dBm at 125 C, so a first stage raises
* the drive of the limiting pair.
XMA D1P LOP T1 VSS sg13_hv_nmos w=240u l=0.45u ng=24    $ about 3 uA/um for gm/ID, narrow enough to keep D1P fast
XMB D1N LON T1 VSS sg13_hv_nmos w=240u l=0.45u ng=24    $ matches XMA
XRL1P VDD D1P VSS rppd w=4u l=11.3u                     $ 750 ohm, its pole with the limiting pair's gates near the LO
XRL1N VDD D1N VSS rppd w=4u l=11.3u                     $ matches XRL1P
XMT1 T1 G1 VSS VSS sg13_lv_nmos w=576u l=1u ng=96       $ 1.2 mA, twenty-four VBN units

* Filter on the first sink's gate
* The common source T1 swings at twice the LO rate. Through XMT1's gate it
* reached the tail bias line, which moved the second sink's current with the
* LO power.
XRG1 VBN G1 VSS rppd w=1u l=38u                          $ 10 kohm
XCG1 G1 VSS cap_cmim w=40u l=40u                         $ 2.4 pF, 40 ohm at twice the LO rate

* Limiting pair
* Its gates sit on the preamplifier's drains, well above VLOCM, so the common
* source leaves the tail cascode room at every corner. The gates are crossed,
* so that LOP still drives BP upward as with one stage.
XMP DRP D1N TAIL VSS sg13_hv_nmos w=100u l=0.45u ng=10   $ small, since charge on the common source adds drive-dependent current
XMN DRN D1P TAIL VSS sg13_hv_nmos w=100u l=0.45u ng=10   $ matches XMP

* Tail
* The cascode hides the sink's drain capacitance from the common source, which
* follows the higher gate at twice the LO rate.
XMC TAIL VCAS SINK VSS sg13_hv_nmos w=130u l=0.45u ng=26  $ 10 uA/um for a low VDsat
XMT SINK VBN VSS VSS sg13_lv_nmos w=624u l=1u ng=104       $ 1.3 mA, twenty-six VBN units

* Cascode gate
* A replica of the tail sets VCAS, so that the sink drain sits near VBN, where
* the sink copies the reference best. The PMOS mirror feeds it without loading VLOCM.
XMRS RS VBN VSS VSS sg13_lv_nmos w=12u l=1u ng=2        $ 25 uA, half a VBN unit
XMRK PG VLOCM RS VSS sg13_hv_nmos w=5u l=0.45u           $ cascode, keeps the lv XMRS away from PG near VDD
XMRP PG PG VDD VDD sg13_hv_pmos w=20u l=2u ng=2          $ half a VBP unit as a diode
XMRM VCAS PG VDD VDD sg13_hv_pmos w=20u l=2u ng=2        $ mirrors XMRP into the replica
XMCR VCAS VCAS NR VSS sg13_hv_nmos w=2u l=0.45u          $ 12.5 uA/um, a little denser than XMC, so SINK stays at or above NR
XMTR NR NR VSS VSS sg13_lv_nmos w=12u l=1u ng=2         $ half a VBN unit as a diode, NR at VBN

* The gate capacitor returns to VLOCM, so that VCAS rises with the bias instead
* of waiting for the replica's 25 uA to charge it.
XCCAS VCAS VLOCM cap_cmim w=50u l=50u                    $ 3.7 pF, holds VCAS against the common source's swing through XMC

* Loads
XRLP VDD DRP VSS rppd w=10u l=10.6u                      $ 282 ohm, sets A_LO with the tail
XRLN VDD DRN VSS rppd w=10u l=10.6u                      $ matches XRLP

* Coupling to the quad bases
* The bottom plate (MINUS) sits on the low-impedance drain side.
XCCP BP DRN cap_cmim w=40u l=40u                         $ 2.4 pF, about fifteen times the base load
XCCN BN DRP cap_cmim w=40u l=40u                         $ matches XCCP

* Base bias
XRBP VBQ BP VSS rppd w=1u l=38u                          $ 10 kohm, 24 ns with the coupling cap
XRBN VBQ BN VSS rppd w=1u l=38u                          $ matches XRBP

* Wire loads
XCD1P D1P VSS cparasitic c=30f
XCD1N D1N VSS cparasitic c=30f
XCDP DRP VSS cparasitic c=40f
XCDN DRN VSS cparasitic c=40f
XCBP BP VSS cparasitic c=50f
XCBN BN VSS cparasitic c=50f

.ends mixer_lo_buffer
