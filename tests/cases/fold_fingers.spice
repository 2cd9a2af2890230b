* cell, extracted by Magic
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.15u l=0.5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.3p pd=3u as=0.7p ps=7u w=0.15u
+ l=0.5u pre_layout=0
X2 A B G VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.5u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=1u pre_layout=0
X4 A B VSS rppd l=38.65u w=1u
C0 A VSS 1.5e-15
.ends cell
