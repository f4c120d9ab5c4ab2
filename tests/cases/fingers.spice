* three fingers of one device, the middle one turned round, and its neighbours
.subckt pair VDD VSS A B G H
X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=0.5u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.5u pre_layout=0
X3 A H B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.5u pre_layout=0
X4 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u pre_layout=0
X5 A G B VDD sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=5u l=0.5u ng=2 pre_layout=0
X6 A G B VDD sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=5u l=0.5u ng=2 pre_layout=0
X7 A VSS VSS rppd l=19.2u w=0.5u
C0 A B 1.5e-15
.ends pair
