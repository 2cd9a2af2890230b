.subckt outstage IN EN VSP VSN PDLEVEL OUT VDD VSS

* ENABLE COMPLEMENT
XMENP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum, drives two gates
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum

* STARVED INVERTER
XMPS PS VSP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ PMOS unit, 0.31 uA from VSP
XMPE PE ENB PS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ short channel, blocks leakage in power-down
XMPI OUT IN PE VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch only, current set by the unit
XMNI OUT IN NE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ switch only, current set by the unit
XMNE NE EN NS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ short channel, blocks leakage in power-down
XMNS NS VSN VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ NMOS unit, 0.31 uA from VSN

* POWER-DOWN CLAMP
XMTN OUT ENB PDLEVEL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, holds a static level
XMTP OUT EN PDLEVEL VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum, holds a static level

.ends
