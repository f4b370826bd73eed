* Quad base replica and tail release
.subckt mixer_replica VDD VSS IREF VBN VBP VBQ VBT VBTL

* Diode stacked on the divider tap
XMF VBQ VBP VDD VDD sg13_hv_pmos w=40u l=2u ng=4      $ 50 uA, one VBP unit; drain sees VDD with the bias off
XQD VBQ VBQ TAP VSS npn13G2                           $ one instance at 50 uA, 0.4 of a quad instance's on current

* Tap at k times the collector level
XR1 VDD TAP VSS rppd w=2u l=39u                       $ 5.1 kohm, sets k = 0.46 with XR2
XR2 TAP VSS VSS rppd w=2u l=33u                       $ 4.3 kohm, same width so the ratio holds over corners
XMSC TAP IREF SINK VSS sg13_hv_nmos w=30u l=1u        $ at the density of XMRC in the bias, so the sinks' drain sits at VBN
XMS SINK VBT VSS VSS sg13_lv_nmos w=36u l=1u ng=6     $ one and a half tail units, so VBQ falls as the tails come up
XMSN SINK VBN VSS VSS sg13_lv_nmos w=36u l=1u ng=6    $ one and a half VBN units, keep the emitters under 1.32 V before the release

* Release detector
* The tails stay at 1% until a copy of the replica diode conducts, that is
* until VBQ, delayed as the quad bases are, has charged to its level.
XRQ VBQ QB VSS rppd w=1u l=38u                        $ 10 kohm with XCQ, the bases' own delay
XCQ QB VSS cap_cmim w=40u l=40u                       $ 2.4 pF
XQS NQ QB TAP VSS npn13G2                             $ copy of XQD
XMQP NQ NQ VDD VDD sg13_hv_pmos w=40u l=1u ng=4       $ wide diode, keeps XQS out of saturation at slow_cold
XMQM GO NQ VDD VDD sg13_hv_pmos w=40u l=1u ng=4       $ the copy into GO
XRG GO VSS VSS rppd w=0.5u l=192u                     $ 100 kohm, GO passes the release switch's threshold near 8 uA in XQS

* Tail reference
XMKA VBTD VBP VDD VDD sg13_hv_pmos w=0.4u l=2u        $ 0.5 uA, 1% of the tails before the release
XMTS TSRC VBP VDD VDD sg13_hv_pmos w=40u l=2u ng=4    $ 50 uA, one VBP unit
XMTR TSRC GO VBTD VSS sg13_hv_nmos w=8u l=2u          $ release switch, long so that it leaks little at 125 C
XMNT VBTD VBTD VSS VSS sg13_lv_nmos w=24u l=1u ng=4   $ one VBN unit
XRT VBTD VBT VSS rppd w=1u l=19u                      $ 5 kohm into the tails' gates, about 40 ns
XRL VBT VBTL VSS rppd w=1u l=38u                      $ 10 kohm, the LO tail follows after VBQ has come down

* LO tail held off before the release
* The LO tail's gate is large and keeps its charge through a short dropout of
* the reference. Through XRL it then held the tails well above their 1% while
* VBQ recharged, so its gate is emptied until the release switch conducts.
* TSRC sits near VDD until then and near VBTD after, so it drives the
* pull-down directly. An inverter on GO did the same but left one mismatch
* sample without a DC operating point.
XMLH VBTL TSRC VSS VSS sg13_hv_nmos w=1u l=2u         $ as weak as XMLD, so the LO drains lift the bases little

* Clamp while the reference is absent
* The supply ramp couples through the LO coupling caps into the bases, so
* KILL holds VBQ at VSS until VBN is up. It also turns the tails off within
* nanoseconds when the reference goes, because a slow fall leaves the quad
* conducting while its collectors rise.
XMKP KILL VSS VDD VDD sg13_hv_pmos w=0.4u l=1u        $ about 40 uA pull-up
XCK VDD KILL cap_cmim w=12u l=12u                     $ 0.2 pF, lifts KILL with the supply ramp
XKC KILL IREF KD VSS sg13_hv_nmos w=20u l=1u          $ cascode at the density of XMRC
XKD KD VBN VSS VSS sg13_lv_nmos w=48u l=1u ng=8       $ two VBN units, override the pull-up
XMK VBQ KILL VSS VSS sg13_hv_nmos w=4u l=0.5u         $ sinks the 120 uA that the ramp injects
XMTD VBT KILL VSS VSS sg13_hv_nmos w=20u l=0.5u       $ empties the tails' gates
XMLD VBTL KILL VSS VSS sg13_hv_nmos w=1u l=2u         $ and more slowly the LO tail's, so its drains lift the bases less

* Decoupling
XC VBQ VSS cap_cmim w=44u l=44u                       $ 3 pF, keeps LO kickback off VBQ and slows its rise

.ends mixer_replica
