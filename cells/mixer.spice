* Trimmable downconversion mixer
.subckt mixer VDD VSS RFP RFN LOP LON IFP IFN IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Xbias VDD VSS IREF VBN VBP VGCM VLOCM mixer_bias
Xgm RFP RFN EP EN VGCM VBT VSS mixer_gm
Xlo VDD VSS LOP LON BP BN VLOCM VBTL VBQ mixer_lo_buffer
Xreplica VDD VSS IREF VBN VBP VBQ VBT VBTL mixer_replica
Xcore VDD VSS IFP IFN BP BN EP EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 mixer_core
.ends mixer
