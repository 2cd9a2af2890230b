.include ladder.spice
.include bias.spice
.include comparator.spice
.include outstage.spice

.subckt prazo VDD VSS VIN VREFH VREFL IBIAS EN_BIAS EN_LADDER EN_COMP
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7

* REFERENCES AND BIAS
XLADDER VREFH VREFL EN_LADDER T0 T1 T2 T3 T4 T5 T6 T7 VSS ladder
XBIAS IBIAS EN_BIAS VBP VSP VSN VDD VSS bias

* COMPARATOR BANK
XCOMP0 VIN T0 EN_COMP VBP OUTB0 VDD VSS comparator
XCOMP1 VIN T1 EN_COMP VBP OUTB1 VDD VSS comparator
XCOMP2 VIN T2 EN_COMP VBP OUTB2 VDD VSS comparator
XCOMP3 VIN T3 EN_COMP VBP OUTB3 VDD VSS comparator
XCOMP4 VIN T4 EN_COMP VBP OUTB4 VDD VSS comparator
XCOMP5 VIN T5 EN_COMP VBP OUTB5 VDD VSS comparator
XCOMP6 VIN T6 EN_COMP VBP OUTB6 VDD VSS comparator
XCOMP7 VIN T7 EN_COMP VBP OUTB7 VDD VSS comparator

* OUTPUT STAGES
* Slice 7 holds high in power-down and the others low, so the pattern is no thermometer code.
XOUT0 OUTB0 EN_COMP VSP VSN VSS OUT0 VDD VSS outstage
XOUT1 OUTB1 EN_COMP VSP VSN VSS OUT1 VDD VSS outstage
XOUT2 OUTB2 EN_COMP VSP VSN VSS OUT2 VDD VSS outstage
XOUT3 OUTB3 EN_COMP VSP VSN VSS OUT3 VDD VSS outstage
XOUT4 OUTB4 EN_COMP VSP VSN VSS OUT4 VDD VSS outstage
XOUT5 OUTB5 EN_COMP VSP VSN VSS OUT5 VDD VSS outstage
XOUT6 OUTB6 EN_COMP VSP VSN VSS OUT6 VDD VSS outstage
XOUT7 OUTB7 EN_COMP VSP VSN VDD OUT7 VDD VSS outstage

* ESTIMATED WIRE LOADS
* VIN and the bias lines run the length of the bank (about 200 um), taps and outputs about 40 um.
CWVIN VIN VSS 20f
CWVBP VBP VSS 20f
CWVSP VSP VSS 20f
CWVSN VSN VSS 20f
CWENC EN_COMP VSS 25f
CWT0 T0 VSS 5f
CWT1 T1 VSS 5f
CWT2 T2 VSS 5f
CWT3 T3 VSS 5f
CWT4 T4 VSS 5f
CWT5 T5 VSS 5f
CWT6 T6 VSS 5f
CWT7 T7 VSS 5f
CWO0 OUT0 VSS 5f
CWO1 OUT1 VSS 5f
CWO2 OUT2 VSS 5f
CWO3 OUT3 VSS 5f
CWO4 OUT4 VSS 5f
CWO5 OUT5 VSS 5f
CWO6 OUT6 VSS 5f
CWO7 OUT7 VSS 5f
.ends
