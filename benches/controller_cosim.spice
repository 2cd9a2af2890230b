.subckt controller_cosim RST_N WAKE MODE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+ EN_BIAS EN_LADDER EN_COMP0 EN_COMP1 EN_COMP2 EN_COMP3 EN_COMP4 EN_COMP5 EN_COMP6 EN_COMP7
+ READY FAULT TRACKING UP DN LEVEL0 LEVEL1 LEVEL2 LEVEL3 VDDD VSS

* INPUT LOADS
* Every input sees one sg13g2_buf_1 input, the load that the macro's OUTk is specified for.
xin_rst_n  rst_n_cell RST_N VDDD VSS sg13g2_buf_1
xin_wake   wake_cell WAKE  VDDD VSS sg13g2_buf_1
xin_mode   mode_cell MODE  VDDD VSS sg13g2_buf_1
xin_code0  code0_cell CODE0 VDDD VSS sg13g2_buf_1
xin_code1  code1_cell CODE1 VDDD VSS sg13g2_buf_1
xin_code2  code2_cell CODE2 VDDD VSS sg13g2_buf_1
xin_code3  code3_cell CODE3 VDDD VSS sg13g2_buf_1
xin_code4  code4_cell CODE4 VDDD VSS sg13g2_buf_1
xin_code5  code5_cell CODE5 VDDD VSS sg13g2_buf_1
xin_code6  code6_cell CODE6 VDDD VSS sg13g2_buf_1
xin_code7  code7_cell CODE7 VDDD VSS sg13g2_buf_1

* LOGIC
* The bridges read and drive against node 0 at levels taken from {vdd}, so VSS must be the
* bench ground and VDDD must be fed from {vdd}. The vector order is that of
* tb/controller_cosim.sv, whose most significant bit is the first node.
ain [rst_n_cell wake_cell mode_cell code7_cell code6_cell code5_cell code4_cell code3_cell
+ code2_cell code1_cell code0_cell]
+ [rst_n_d wake_d mode_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ controller_adc
alogic [rst_n_d wake_d mode_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [en_bias_d en_ladder_d en_comp7_d en_comp6_d en_comp5_d en_comp4_d en_comp3_d en_comp2_d
+ en_comp1_d en_comp0_d ready_d fault_d tracking_d up_d dn_d level3_d level2_d level1_d
+ level0_d]
+ controller_logic
aout [en_bias_d en_ladder_d en_comp7_d en_comp6_d en_comp5_d en_comp4_d en_comp3_d en_comp2_d
+ en_comp1_d en_comp0_d ready_d fault_d tracking_d up_d dn_d level3_d level2_d level1_d
+ level0_d]
+ [en_bias_a en_ladder_a en_comp7_a en_comp6_a en_comp5_a en_comp4_a en_comp3_a en_comp2_a
+ en_comp1_a en_comp0_a ready_a fault_a TRACKING UP DN LEVEL3 LEVEL2 LEVEL1
+ LEVEL0]
+ controller_dac

* CLOCK EDGES AS BREAKPOINTS
* The controller's clock runs inside the wrapper, and Icarus cannot step back in time. This
* source drives nothing but its resistor and puts a breakpoint on every clock edge, so that
* ngspice lands on each edge instead of stepping past it and then cutting its step back, which
* once ended a run in 'timestep too small'.
vedges edges VSS PULSE(0 1 500n 1n 1n 499n 1u)
redges edges VSS 1meg

.model controller_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd})
.model controller_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd})
.model controller_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/controller_cosim.vvp"]

* OUTPUT DRIVERS
* Every macro enable, READY and FAULT have a buffer of their own. TRACKING and the tokens
* come straight from the bridge, because they only feed the bench's measurement and each
* edge through a cell netlist costs a second or more of the run.
xout_en_bias   EN_BIAS   en_bias_a VDDD VSS sg13g2_buf_1
xout_en_ladder EN_LADDER en_ladder_a VDDD VSS sg13g2_buf_1
xout_en_comp0  EN_COMP0  en_comp0_a VDDD VSS sg13g2_buf_1
xout_en_comp1  EN_COMP1  en_comp1_a VDDD VSS sg13g2_buf_1
xout_en_comp2  EN_COMP2  en_comp2_a VDDD VSS sg13g2_buf_1
xout_en_comp3  EN_COMP3  en_comp3_a VDDD VSS sg13g2_buf_1
xout_en_comp4  EN_COMP4  en_comp4_a VDDD VSS sg13g2_buf_1
xout_en_comp5  EN_COMP5  en_comp5_a VDDD VSS sg13g2_buf_1
xout_en_comp6  EN_COMP6  en_comp6_a VDDD VSS sg13g2_buf_1
xout_en_comp7  EN_COMP7  en_comp7_a VDDD VSS sg13g2_buf_1
xout_ready     READY     ready_a VDDD VSS sg13g2_buf_1
xout_fault     FAULT     fault_a VDDD VSS sg13g2_buf_1
.ends controller_cosim
