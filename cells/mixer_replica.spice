* Quad base replica
.subckt mixer_replica VDD VSS VBN VBP VLOCM VBQ

* Diode stacked on the divider tap
XMF VBQ VBP VDD VDD sg13_hv_pmos w=40u l=2u ng=4      $ 50 uA, one VBP unit; drain sees VDD with the bias off
XQD VBQ VBQ TAP VSS npn13G2                           $ one instance at a fifth of the quad's on density

* Tap at k times the collector level
XR1 VDD TAP VSS rppd w=2u l=39u                       $ 5.1 kohm, sets k = 0.46 with XR2
XR2 TAP VSS VSS rppd w=2u l=33u                       $ 4.3 kohm, same width so the ratio holds over corners
XMS TAP VBN VSS VSS sg13_lv_nmos w=24u l=1u ng=4 m=3  $ three VBN units; their drop across XR1||XR2 stands for RL times 1 mA

* Clamp VBQ while the bias is absent
* The supply ramp couples through the LO coupling caps into the bases, so a
* weak pull-down lets the emitters rise past 1.32 V. The clamp is switched by
* VLOCM, which is zero whenever IREF is absent.
XMKP KILL VSS VDD VDD sg13_hv_pmos w=0.3u l=20u       $ weak pull-up, about 2 uA
XCK VDD KILL cap_cmim w=12u l=12u                     $ 0.2 pF, lifts the clamp gate with the supply ramp
XMKN KILL VLOCM VSS VSS sg13_hv_nmos w=1u l=1u        $ overrides the pull-up once VLOCM passes 0.6 V
XMK VBQ KILL VSS VSS sg13_hv_nmos w=4u l=0.5u         $ sinks the 120 uA that the ramp injects

* Decoupling
XC VBQ VSS cap_cmim w=30u l=30u                       $ 1.4 pF, keeps LO kickback off VBQ

.ends mixer_replica
