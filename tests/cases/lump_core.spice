* mixer_core, extracted by Magic
.subckt mixer_core VDD VSS IFP TRIM0
X0 VDD TRIM0 brp0 VDD sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.4u pre_layout=0
X1 brp0 TRIM0 VDD VDD sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
X2 VDD TRIM0 brp0 VDD sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.4u pre_layout=0
X3 brp0 tapp VSS rppd l=0.116m w=0.5u b=0
X4 brp0 tapp VSS rppd l=0.116m w=0.5u b=0
X5 tapp IFP VSS rppd l=44u w=5u b=0
X6 tapp IFP VSS rppd l=44u w=5u b=0
X7 VSS VSS VSS VSS npn13g2 nx=1
X8 IFP VSS VSS VSS npn13g2 nx=1
Cw0 VSS net_1_2_3 1e-14
Cw1 net_1_2_3 tapp 4e-15
Cw2 net_1_2_3 net_n7_5_3 2e-15
Cw3 IFP VSS 3.5e-15
Rfloat0 net_1_2_3 0 1e15
Rfloat1 net_n7_5_3 0 1e15
.ends mixer_core
