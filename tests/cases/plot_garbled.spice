* Quad device with its nets cut off
.subckt quad IFP BP EP VSS
XQ1A IFP BP npn13G2
.ends quad
