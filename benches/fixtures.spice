* BENCH CURRENT
* I_B of every bench. A configuration's corner that sets ibias_bench overrides it, because
* sign-off states the corner's parameters again after the deck.
.param ibias_bench = 0.625u

* BIAS CURRENT SINK
* The bench's reference current pulls I_B out of the IBIAS pin through a cascoded kit NMOS
* mirror. The cascode gate comes from its own branch, so the mirror pair sits at equal VDS and
* the sink holds its setting within 1% from 0.3 V on the pin. I_B arrives at t = arrive, after
* a 0.2 us rise; arrive = 0 gives it from the operating point on.
.subckt bias_sink IBIAS VDDB VSS ib={ibias_bench} arrive=0
IREF VDDB NREF PWL(0 {arrive > 0 ? 0 : ib} {max(arrive, 1n)} {arrive > 0 ? 0 : ib} {max(arrive, 1n) + 0.2u} {ib})
ICASCODE VDDB NCASCODE PWL(0 {arrive > 0 ? 0 : ib} {max(arrive, 1n)} {arrive > 0 ? 0 : ib} {max(arrive, 1n) + 0.2u} {ib})
XMBIAS NCASCODE NCASCODE VSS VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode gate about 0.15 V above the mirror's sources
XMREFC NREF NCASCODE NMID VSS sg13_lv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; wide, low VGS
XMREF NMID NREF VSS VSS sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 40 um2, so its mismatch moves I_B by about 2% a sigma
XMSINKC IBIAS NCASCODE NOUT VSS sg13_lv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMSINK NOUT NREF VSS VSS sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends

* ENABLE DRIVERS
* Every slice enable has its own buffer, as behind the controller's flops, and all eight follow
* A_COMP.
.subckt enable_drivers A_BIAS A_LADDER A_COMP EN_BIAS EN_LADDER EN_COMP0 EN_COMP1 EN_COMP2
+ EN_COMP3 EN_COMP4 EN_COMP5 EN_COMP6 EN_COMP7 VDDB VSS
XBIAS EN_BIAS A_BIAS VDDB VSS sg13g2_buf_1
XLADDER EN_LADDER A_LADDER VDDB VSS sg13g2_buf_1
XCOMP0 EN_COMP0 A_COMP VDDB VSS sg13g2_buf_1
XCOMP1 EN_COMP1 A_COMP VDDB VSS sg13g2_buf_1
XCOMP2 EN_COMP2 A_COMP VDDB VSS sg13g2_buf_1
XCOMP3 EN_COMP3 A_COMP VDDB VSS sg13g2_buf_1
XCOMP4 EN_COMP4 A_COMP VDDB VSS sg13g2_buf_1
XCOMP5 EN_COMP5 A_COMP VDDB VSS sg13g2_buf_1
XCOMP6 EN_COMP6 A_COMP VDDB VSS sg13g2_buf_1
XCOMP7 EN_COMP7 A_COMP VDDB VSS sg13g2_buf_1
.ends

* OUTPUT LOADS
* One standard-cell input on each output, as in the chip.
.subckt output_loads OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VDDB VSS
XLOAD0 LOAD0 OUT0 VDDB VSS sg13g2_buf_1
XLOAD1 LOAD1 OUT1 VDDB VSS sg13g2_buf_1
XLOAD2 LOAD2 OUT2 VDDB VSS sg13g2_buf_1
XLOAD3 LOAD3 OUT3 VDDB VSS sg13g2_buf_1
XLOAD4 LOAD4 OUT4 VDDB VSS sg13g2_buf_1
XLOAD5 LOAD5 OUT5 VDDB VSS sg13g2_buf_1
XLOAD6 LOAD6 OUT6 VDDB VSS sg13g2_buf_1
XLOAD7 LOAD7 OUT7 VDDB VSS sg13g2_buf_1
.ends
