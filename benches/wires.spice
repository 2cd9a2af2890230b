* ESTIMATED WIRE LOADS OF THE DRAWN BLOCKS
* The drawn blocks' schematics carry no wire loads, because LVS allows no ideal element. Runs
* that still simulate those schematics take these wrappers instead. Each value is the total
* wiring capacitance of that net in Magic's extraction of the drawn slice, ladder or output
* stage, rounded.
* A capacitor on XCORE.A lands on node A inside the instance, because ngspice names the
* flattened node so.

.subckt comparator_wired VIN VREF EN VBP OUTB VDD VSS
XCORE VIN VREF EN VBP OUTB VDD VSS comparator
CWA XCORE.A VSS 16f
CWB XCORE.B VSS 16f
CWC XCORE.C VSS 3.3f
CWTAIL XCORE.TAIL VSS 4.8f
CWVDDS XCORE.VDDS VSS 5.3f
CWENB XCORE.ENB VSS 2.5f
CWOUTB OUTB VSS 5.2f
CWVIN VIN VSS 6.1f
CWVREF VREF VSS 5.2f
.ends

.subckt ladder_wired VREFH VREFL EN_LADDER T0 T1 T2 T3 T4 T5 T6 VSS
XCORE VREFH VREFL EN_LADDER T0 T1 T2 T3 T4 T5 T6 VSS ladder
CWT0 T0 VSS 6f
CWT1 T1 VSS 1.7f
CWT2 T2 VSS 1.7f
CWT3 T3 VSS 1.7f
CWT4 T4 VSS 1.7f
CWT5 T5 VSS 1.7f
CWT6 T6 VSS 1.7f
CWT7 VREFH VSS 1f
CWS0A XCORE.s0a VSS 1f
CWS0B XCORE.s0b VSS 1f
CWS0C XCORE.s0c VSS 1f
CWS1A XCORE.s1a VSS 1f
CWS1B XCORE.s1b VSS 1f
CWS1C XCORE.s1c VSS 1f
CWS2A XCORE.s2a VSS 1f
CWS2B XCORE.s2b VSS 1f
CWS2C XCORE.s2c VSS 1f
CWS3A XCORE.s3a VSS 1f
CWS3B XCORE.s3b VSS 1f
CWS3C XCORE.s3c VSS 1f
CWS4A XCORE.s4a VSS 1f
CWS4B XCORE.s4b VSS 1f
CWS4C XCORE.s4c VSS 1f
CWS5A XCORE.s5a VSS 1f
CWS5B XCORE.s5b VSS 1f
CWS5C XCORE.s5c VSS 1f
CWS6A XCORE.s6a VSS 1f
CWS6B XCORE.s6b VSS 1f
CWS6C XCORE.s6c VSS 1f
.ends

.subckt outstage_wired IN EN VSP VSN PDLEVEL OUT VDD VSS
XCORE IN EN VSP VSN PDLEVEL OUT VDD VSS outstage
CWPS XCORE.PS VSS 0.4f
CWNS XCORE.NS VSS 0.2f
CWENB XCORE.ENB VSS 6f
CWIN IN VSS 2.2f
CWOUT OUT VSS 4.4f
CWEN EN VSS 12f
CWVSP VSP VSS 14f
CWVSN VSN VSS 14f
CWPDLEVEL PDLEVEL VSS 3.2f
.ends
