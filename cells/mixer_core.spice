* Mixer switching core
.subckt mixer_core VDD VSS IFP IFN BP BN EP EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* Switching quad
* Every device is eight separate instances, never m=, because the kit draws
* its area sigma once per instance and m= copies share that draw.
XQ1A IFP BP EP VSS npn13G2 $ 0.125 mA per instance with the pair fully on
XQ1B IFP BP EP VSS npn13G2
XQ1C IFP BP EP VSS npn13G2
XQ1D IFP BP EP VSS npn13G2
XQ1E IFP BP EP VSS npn13G2
XQ1F IFP BP EP VSS npn13G2
XQ1G IFP BP EP VSS npn13G2
XQ1H IFP BP EP VSS npn13G2
XQ2A IFN BN EP VSS npn13G2
XQ2B IFN BN EP VSS npn13G2
XQ2C IFN BN EP VSS npn13G2
XQ2D IFN BN EP VSS npn13G2
XQ2E IFN BN EP VSS npn13G2
XQ2F IFN BN EP VSS npn13G2
XQ2G IFN BN EP VSS npn13G2
XQ2H IFN BN EP VSS npn13G2
XQ3A IFP BN EN VSS npn13G2
XQ3B IFP BN EN VSS npn13G2
XQ3C IFP BN EN VSS npn13G2
XQ3D IFP BN EN VSS npn13G2
XQ3E IFP BN EN VSS npn13G2
XQ3F IFP BN EN VSS npn13G2
XQ3G IFP BN EN VSS npn13G2
XQ3H IFP BN EN VSS npn13G2
XQ4A IFN BP EN VSS npn13G2
XQ4B IFN BP EN VSS npn13G2
XQ4C IFN BP EN VSS npn13G2
XQ4D IFN BP EN VSS npn13G2
XQ4E IFN BP EN VSS npn13G2
XQ4F IFN BP EN VSS npn13G2
XQ4G IFN BP EN VSS npn13G2
XQ4H IFN BP EN VSS npn13G2

* Load RL_P
XRTP VDD TAPP VSS rppd w=12u l=6u $ 136 ohm tap, contacts 4.3% of it
XRLP1 TAPP IFP VSS rppd w=5u l=44u $ 2.3 kohm fingers of 220 um2, 0.70 kohm with the tap at code 32
XRLP2 TAPP IFP VSS rppd w=5u l=44u
XRLP3 TAPP IFP VSS rppd w=5u l=44u
XRLP4 TAPP IFP VSS rppd w=5u l=44u

* Load RL_N
XRTN VDD TAPN VSS rppd w=12u l=6u
XRLN1 TAPN IFN VSS rppd w=5u l=44u
XRLN2 TAPN IFN VSS rppd w=5u l=44u
XRLN3 TAPN IFN VSS rppd w=5u l=44u
XRLN4 TAPN IFN VSS rppd w=5u l=44u

* Trim array on RL_P
* Each bit is 2^k unit branches lumped with m=. A branch is a 59 kohm rppd and
* a 10/0.4 switch of about 0.57 kohm, at most 1.3% of the branch (ss, 125 C).
XSP5 BRP5 TRIM5 VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=32
XRP5 BRP5 TAPP VSS rppd w=0.5u l=116u m=32
XSP4 BRP4 TRIM4 VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=16
XRP4 BRP4 TAPP VSS rppd w=0.5u l=116u m=16
XSP3 BRP3 TRIM3 VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=8
XRP3 BRP3 TAPP VSS rppd w=0.5u l=116u m=8
XSP2 BRP2 TRIM2 VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=4
XRP2 BRP2 TAPP VSS rppd w=0.5u l=116u m=4
XSP1 BRP1 TRIM1 VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=2
XRP1 BRP1 TAPP VSS rppd w=0.5u l=116u m=2
XSP0 BRP0 TRIM0 VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=1
XRP0 BRP0 TAPP VSS rppd w=0.5u l=116u m=1

* Balancing array on RL_N, fixed at code 32
XSN5 BRN5 VDD VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=32
XRN5 BRN5 TAPN VSS rppd w=0.5u l=116u m=32
XSN4 BRN4 VSS VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=16
XRN4 BRN4 TAPN VSS rppd w=0.5u l=116u m=16
XSN3 BRN3 VSS VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=8
XRN3 BRN3 TAPN VSS rppd w=0.5u l=116u m=8
XSN2 BRN2 VSS VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=4
XRN2 BRN2 TAPN VSS rppd w=0.5u l=116u m=4
XSN1 BRN1 VSS VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=2
XRN1 BRN1 TAPN VSS rppd w=0.5u l=116u m=2
XSN0 BRN0 VSS VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=1
XRN0 BRN0 TAPN VSS rppd w=0.5u l=116u m=1

.ends mixer_core
