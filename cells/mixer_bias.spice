* Mixer bias
.subckt mixer_bias VDD VSS IREF VBN VBP VGCM VLOCM lo_width=2u

* Reference
XMREF VBN VBN VSS VSS sg13_lv_nmos w=24u l=1u ng=4        $ VBN unit at 50 uA
* Stack an hv diode on the reference so that the VBP sink gets a cascode gate.
* The IREF pin then sits near 1.5 V at slow_cold, which the source driving it must allow.
XMRC IREF IREF VBN VSS sg13_hv_nmos w=10u l=1u

* PMOS reference
XMPD VBP VBP VDD VDD sg13_hv_pmos w=40u l=2u ng=4         $ VBP diode at 50 uA, VSG near 1.1 V
XMPC VBP IREF NPS VSS sg13_hv_nmos w=10u l=1u             $ holds the sink drain at VBN, takes VDD
XMPS NPS VBN VSS VSS sg13_lv_nmos w=24u l=1u ng=4         $ VBN unit

* Transconductor gate bias
XMGP VGCM VBP VDD VDD sg13_hv_pmos w=40u l=2u ng=4        $ 50 uA from VBP
XMGR VGCM VGCM NGS VSS sg13_lv_nmos w=30u l=0.2u ng=6     $ M1 replica, width over twenty
XMGS NGS VBN VSS VSS sg13_lv_nmos w=24u l=1u ng=4         $ tail replica, one VBN unit
XCG VGCM VSS cap_cmim w=50u l=50u                         $ 3.7 pF

* LO buffer gate bias
XMLP VLOCM VBP VDD VDD sg13_hv_pmos w=40u l=2u ng=4       $ 50 uA from VBP
XMLR VLOCM VLOCM NLS VSS sg13_hv_nmos w={lo_width} l=0.45u  $ LO pair replica at 25 uA/um, resize with the pair
XMLS NLS VBN VSS VSS sg13_lv_nmos w=24u l=1u ng=4         $ tail replica, one VBN unit
XCL VLOCM VSS cap_cmim w=50u l=50u                        $ 3.7 pF

.ends mixer_bias
