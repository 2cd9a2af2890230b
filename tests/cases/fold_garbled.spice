.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as 0.2p ps=2u w=0.15u l=0.5u
.ends cell
