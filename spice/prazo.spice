.include bank.spice
.include bias.spice
.include outstage.spice

.subckt prazo VDD VSS VIN VREFH VREFL IBIAS EN_BIAS EN_LADDER EN_COMP0 EN_COMP1 EN_COMP2 EN_COMP3
+ EN_COMP4 EN_COMP5 EN_COMP6 EN_COMP7
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7

* BANK AND BIAS
XBANK VIN VREFH VREFL EN_LADDER EN_COMP0 EN_COMP1 EN_COMP2 EN_COMP3 EN_COMP4 EN_COMP5 EN_COMP6
+ EN_COMP7 VBP OUTB0 OUTB1 OUTB2 OUTB3 OUTB4 OUTB5 OUTB6 OUTB7
+ VDD VSS bank
XBIAS IBIAS EN_BIAS EN_LADDER VBP VSP VSN VDD VSS bias

* OUTPUT STAGES
* Slice 7 holds high in power-down and the others low, so the pattern is no thermometer code.
XOUT0 OUTB0 EN_COMP0 VSP VSN VSS OUT0 VDD VSS outstage
XOUT1 OUTB1 EN_COMP1 VSP VSN VSS OUT1 VDD VSS outstage
XOUT2 OUTB2 EN_COMP2 VSP VSN VSS OUT2 VDD VSS outstage
XOUT3 OUTB3 EN_COMP3 VSP VSN VSS OUT3 VDD VSS outstage
XOUT4 OUTB4 EN_COMP4 VSP VSN VSS OUT4 VDD VSS outstage
XOUT5 OUTB5 EN_COMP5 VSP VSN VSS OUT5 VDD VSS outstage
XOUT6 OUTB6 EN_COMP6 VSP VSN VSS OUT6 VDD VSS outstage
XOUT7 OUTB7 EN_COMP7 VSP VSN VDD OUT7 VDD VSS outstage

.ends
