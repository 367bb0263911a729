* small, extracted by Magic
.subckt small A B Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X2 Y A VDD VDD sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X3 Y B VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u pre_layout=0
X4 Y VSS cap_cmim l=1.2u w=1.2u
X5 Y VSS cap_cmim l=1.2u w=1.2u
X6 A B rppd l=7u w=1u b=0
Cw0 A Y 3e-15
Cw1 A B 2e-16
Cw2 B VDD 5e-16
Cw3 Y VSS 4e-16
Rfloat0 net_1 0 1e15
.ends small
