.subckt ladder VREFH VREFL EN_LADDER T0 T1 T2 T3 T4 T5 T6 VSS

* DISCONNECT SWITCH
* Gate low in power-down sees VGS = -VREFL, so the open switch leaks far below the 20 nA share.
Xswitch T0 EN_LADDER VREFL VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 260 Ohm at slow_cold, 0.7% of a segment

* SEGMENTS
* Every segment is four identical unit bars of about 10 kOhm.
Xbar0a T0 s0a VSS rppd w=1u l=38.65u b=0 ; 40 kOhm a segment, 1 uA from the references
Xbar0b s0a s0b VSS rppd w=1u l=38.65u b=0
Xbar0c s0b s0c VSS rppd w=1u l=38.65u b=0
Xbar0d s0c T1 VSS rppd w=1u l=38.65u b=0
Xbar1a T1 s1a VSS rppd w=1u l=38.65u b=0
Xbar1b s1a s1b VSS rppd w=1u l=38.65u b=0
Xbar1c s1b s1c VSS rppd w=1u l=38.65u b=0
Xbar1d s1c T2 VSS rppd w=1u l=38.65u b=0
Xbar2a T2 s2a VSS rppd w=1u l=38.65u b=0
Xbar2b s2a s2b VSS rppd w=1u l=38.65u b=0
Xbar2c s2b s2c VSS rppd w=1u l=38.65u b=0
Xbar2d s2c T3 VSS rppd w=1u l=38.65u b=0
Xbar3a T3 s3a VSS rppd w=1u l=38.65u b=0
Xbar3b s3a s3b VSS rppd w=1u l=38.65u b=0
Xbar3c s3b s3c VSS rppd w=1u l=38.65u b=0
Xbar3d s3c T4 VSS rppd w=1u l=38.65u b=0
Xbar4a T4 s4a VSS rppd w=1u l=38.65u b=0
Xbar4b s4a s4b VSS rppd w=1u l=38.65u b=0
Xbar4c s4b s4c VSS rppd w=1u l=38.65u b=0
Xbar4d s4c T5 VSS rppd w=1u l=38.65u b=0
Xbar5a T5 s5a VSS rppd w=1u l=38.65u b=0
Xbar5b s5a s5b VSS rppd w=1u l=38.65u b=0
Xbar5c s5b s5c VSS rppd w=1u l=38.65u b=0
Xbar5d s5c T6 VSS rppd w=1u l=38.65u b=0
Xbar6a T6 s6a VSS rppd w=1u l=38.65u b=0
Xbar6b s6a s6b VSS rppd w=1u l=38.65u b=0
Xbar6c s6b s6c VSS rppd w=1u l=38.65u b=0
Xbar6d s6c VREFH VSS rppd w=1u l=38.65u b=0

* END DUMMIES
Xdummy_low VSS VSS VSS rppd w=1u l=38.65u b=0 ; same bar as the segments
Xdummy_high VSS VSS VSS rppd w=1u l=38.65u b=0

.ends ladder
