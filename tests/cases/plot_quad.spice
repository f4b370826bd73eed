* Quad devices for the plot tests
.subckt quad IFP IFN BP BN EP EN VSS
XQ1A IFP BP EP VSS npn13G2 $ first of two
XQ1B IFP BP EP VSS npn13G2
XQ2A IFN BN EP VSS npn13G2
XQ3 IFP BN EN VSS npn13G2
XQ4A IFN
+ BP EN VSS npn13G2
XRL1 TAPP IFP VSS rppd w=5u l=44u
.ends quad
