.subckt comparator VIN VREF EN VBP OUTB VDD VSS

* ENABLE AND HEADER
XMENP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum, drives one gate
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XMH VDDS ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ about 1 mV drop at 1.25 uA, short channel for low leakage when off

* TAIL
XMT TAIL VBP VDDS VDD sg13_lv_pmos w=3u l=4u ng=3 ad=0.76p as=0.76p pd=5.52u ps=5.52u  $ three PMOS units of 1u/4u, I_B each from VBP, I0 = 1.88 uA for 1.5 us of delay at I_B/4
XMTDL TAIL VBP TAIL VDD sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ end dummies of the unit row, under its gate
XMTDR VDDS VBP VDDS VDD sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* INPUT PAIR
XM1 A VIN TAIL VDD sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 20 um2 for 0.7 mV pair mismatch, well at VDD
XM2 B VREF TAIL VDD sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 20 um2 for 0.7 mV pair mismatch, well at VDD

* NMOS LOADS
* Every load is a stack of five 0.5 um devices, so it keeps the higher threshold of a short
* channel at an effective length of 2.5 um. A long single device leaks on its off side at
* fast_hot and the hysteresis collapses. Each finger of 0.2 um is one unit, so alpha = 4/3 is
* the finger count of the cross-coupled stacks over that of the diode stacks. At 7/5 the largest
* side reached 15.1 mV at slow, 1.32 V, 70 C.

* DIODE LOADS
XM3A A A M3_1 VSS sg13_lv_nmos w=0.6u l=0.5u ng=3 ad=0.148p as=0.148p pd=2.17u ps=2.17u  $ three units
XM3B M3_1 A M3_2 VSS sg13_lv_nmos w=0.6u l=0.5u ng=3 ad=0.148p as=0.148p pd=2.17u ps=2.17u
XM3C M3_2 A M3_3 VSS sg13_lv_nmos w=0.6u l=0.5u ng=3 ad=0.148p as=0.148p pd=2.17u ps=2.17u
XM3D M3_3 A M3_4 VSS sg13_lv_nmos w=0.6u l=0.5u ng=3 ad=0.148p as=0.148p pd=2.17u ps=2.17u
XM3E M3_4 A VSS VSS sg13_lv_nmos w=0.6u l=0.5u ng=3 ad=0.148p as=0.148p pd=2.17u ps=2.17u
XM4A B B M4_1 VSS sg13_lv_nmos w=0.6u l=0.5u ng=3 ad=0.148p as=0.148p pd=2.17u ps=2.17u  $ three units
XM4B M4_1 B M4_2 VSS sg13_lv_nmos w=0.6u l=0.5u ng=3 ad=0.148p as=0.148p pd=2.17u ps=2.17u
XM4C M4_2 B M4_3 VSS sg13_lv_nmos w=0.6u l=0.5u ng=3 ad=0.148p as=0.148p pd=2.17u ps=2.17u
XM4D M4_3 B M4_4 VSS sg13_lv_nmos w=0.6u l=0.5u ng=3 ad=0.148p as=0.148p pd=2.17u ps=2.17u
XM4E M4_4 B VSS VSS sg13_lv_nmos w=0.6u l=0.5u ng=3 ad=0.148p as=0.148p pd=2.17u ps=2.17u

* CROSS-COUPLED LOADS
XM5A B A M5_1 VSS sg13_lv_nmos w=0.8u l=0.5u ng=4 ad=0.152p as=0.212p pd=2.22u ps=3.17u  $ four units, alpha = 4/3
XM5B M5_1 A M5_2 VSS sg13_lv_nmos w=0.8u l=0.5u ng=4 ad=0.152p as=0.212p pd=2.22u ps=3.17u
XM5C M5_2 A M5_3 VSS sg13_lv_nmos w=0.8u l=0.5u ng=4 ad=0.152p as=0.212p pd=2.22u ps=3.17u
XM5D M5_3 A M5_4 VSS sg13_lv_nmos w=0.8u l=0.5u ng=4 ad=0.152p as=0.212p pd=2.22u ps=3.17u
XM5E M5_4 A VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=4 ad=0.152p as=0.212p pd=2.22u ps=3.17u
XM6A A B M6_1 VSS sg13_lv_nmos w=0.8u l=0.5u ng=4 ad=0.152p as=0.212p pd=2.22u ps=3.17u  $ four units, alpha = 4/3
XM6B M6_1 B M6_2 VSS sg13_lv_nmos w=0.8u l=0.5u ng=4 ad=0.152p as=0.212p pd=2.22u ps=3.17u
XM6C M6_2 B M6_3 VSS sg13_lv_nmos w=0.8u l=0.5u ng=4 ad=0.152p as=0.212p pd=2.22u ps=3.17u
XM6D M6_3 B M6_4 VSS sg13_lv_nmos w=0.8u l=0.5u ng=4 ad=0.152p as=0.212p pd=2.22u ps=3.17u
XM6E M6_4 B VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=4 ad=0.152p as=0.212p pd=2.22u ps=3.17u

* SECOND STAGE
XM7A C A M7_1 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ one unit, about 0.3 I0 for as long as VIN is below the level
XM7B M7_1 A M7_2 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM7C M7_2 A M7_3 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM7D M7_3 A M7_4 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM7E M7_4 A VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM8A OUTB B M8_1 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ one unit
XM8B M8_1 B M8_2 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM8C M8_2 B M8_3 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM8D M8_3 B M8_4 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM8E M8_4 B VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM9 C C VDDS VDD sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ mirror, carries the same 0.4 I0 in that state
XM10 OUTB C VDDS VDD sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPD OUTB ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ defines OUTB in power-down

.ends
