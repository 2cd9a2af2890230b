.subckt comparator_load D G S
XM1 D G N1 S sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ short units in series for a high threshold at long effective length
XM2 N1 G N2 S sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM3 N2 G N3 S sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM4 N3 G N4 S sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM5 N4 G S S sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends

.subckt comparator VIN VREF EN VBP OUTB VDD VSS

* ENABLE AND HEADER
XMENP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum, drives one gate
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XMH VDDS ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ about 1 mV drop at 1.5 uA, short channel for low leakage when off

* TAIL
XMT1 TAIL VBP VDDS VDD sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ PMOS unit, 0.25 uA each from VBP
XMT2 TAIL VBP VDDS VDD sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMT3 TAIL VBP VDDS VDD sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMT4 TAIL VBP VDDS VDD sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* INPUT PAIR
XM1 A VIN TAIL VDD sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 20 um2 for 0.7 mV pair mismatch, well at VDD
XM2 B VREF TAIL VDD sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 20 um2 for 0.7 mV pair mismatch, well at VDD

* DIODE LOADS
XM3_1 A A VSS comparator_load
XM3_2 A A VSS comparator_load
XM3_3 A A VSS comparator_load
XM3_4 A A VSS comparator_load
XM3_5 A A VSS comparator_load
XM4_1 B B VSS comparator_load
XM4_2 B B VSS comparator_load
XM4_3 B B VSS comparator_load
XM4_4 B B VSS comparator_load
XM4_5 B B VSS comparator_load

* CROSS-COUPLED LOADS
XM5_1 B A VSS comparator_load
XM5_2 B A VSS comparator_load
XM5_3 B A VSS comparator_load
XM5_4 B A VSS comparator_load
XM5_5 B A VSS comparator_load
XM5_6 B A VSS comparator_load
XM5_7 B A VSS comparator_load
XM6_1 A B VSS comparator_load
XM6_2 A B VSS comparator_load
XM6_3 A B VSS comparator_load
XM6_4 A B VSS comparator_load
XM6_5 A B VSS comparator_load
XM6_6 A B VSS comparator_load
XM6_7 A B VSS comparator_load

* SECOND STAGE
XM7_1 C A VSS comparator_load
XM7_2 C A VSS comparator_load
XM8_1 OUTB B VSS comparator_load
XM8_2 OUTB B VSS comparator_load
XM9 C C VDDS VDD sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ mirror, carries 0.4 I0 only while switching
XM10 OUTB C VDDS VDD sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPD OUTB ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ defines OUTB in power-down

* ESTIMATED WIRE LOAD
CWA A VSS 3f
CWB B VSS 3f
CWC C VSS 3f
CWTAIL TAIL VSS 3f
CWVDDS VDDS VSS 3f
CWOUTB OUTB VSS 3f
CWENB ENB VSS 3f
.ends
