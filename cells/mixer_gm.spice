* Mixer transconductor
.subckt mixer_gm RFP RFN EP EN VGCM VBN VSS

* Input pair
XM1 EP RFP SP VSS sg13_lv_nmos w=600u l=0.2u ng=120  $ gm 21 mS at 1 mA, near weak inversion
XM2 EN RFN SN VSS sg13_lv_nmos w=600u l=0.2u ng=120  $ matches M1

* Degeneration
XRDEG SP SN VSS rppd w=5u l=2.13u                    $ 125 ohm, Gm 8.6 mS at tt

* Tail sinks
XMTP SP VBN VSS VSS sg13_lv_nmos w=480u l=1u ng=80   $ 1 mA, twenty VBN units
XMTN SN VBN VSS VSS sg13_lv_nmos w=480u l=1u ng=80   $ 1 mA, twenty VBN units

* Input termination
XRTP RFP VGCM VSS rppd w=20u l=1.65u                 $ 25 ohm, half of the 50 ohm differential load
XRTN RFN VGCM VSS rppd w=20u l=1.65u                 $ 25 ohm

* Wire loads
XCSP SP VSS cparasitic c=15f
XCSN SN VSS cparasitic c=15f
XCEP EP VSS cparasitic c=25f
XCEN EN VSS cparasitic c=25f

.ends mixer_gm
