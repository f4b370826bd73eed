* Mixer bias
.subckt mixer_bias VDD VSS IREF VBN VBP VGCM VLOCM lo_width=3.2u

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
XMGS NGS NGS VSS VSS sg13_lv_nmos w=24u l=1u ng=4         $ tail replica as a diode, so VGCM is a low-impedance node
XCG VGCM VSS cap_cmim w=50u l=50u                         $ 3.7 pF

* LO buffer gate bias
* Two units here, because VLOCM also charges the LO input's DC blocks through
* the termination, and at one unit the supply ramp took over a microsecond.
XMLP VLOCM VBP VDD VDD sg13_hv_pmos w=80u l=2u ng=8       $ 100 uA, two VBP units
XMLR VLOCM VLOCM NLS VSS sg13_hv_nmos w={lo_width} l=0.45u  $ cascode replica at 31 uA/um, so the sink drain sits at VBN
XMLS NLS NLS VSS VSS sg13_lv_nmos w=48u l=1u ng=8         $ tail replica as a diode, two VBN units
XCL VLOCM VSS cap_cmim w=50u l=50u                        $ 3.7 pF

.ends mixer_bias
