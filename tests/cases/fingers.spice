* two inverters sharing an input, drawn as fingers, with a rail dummy
.subckt pair A Y Z VDD VSS
X1 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=2.2u w=0.5u l=0.13u pre_layout=0
X2 VSS A Y VSS sg13_lv_nmos ad=0.3p pd=3.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X3 Y A VDD VDD sg13_lv_pmos ad=0.2p pd=2.2u as=0.3p ps=3.2u w=1u l=0.13u pre_layout=0
X4 Z Y VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=2.2u w=0.5u l=0.13u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
Cw0 A VSS 1.5e-16
Cw1 Y VSS 2.5e-16
.ends pair
