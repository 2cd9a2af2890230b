.include ladder.spice
.include comparator.spice

.subckt bank VIN VREFH VREFL EN_LADDER EN_COMP0 EN_COMP1 EN_COMP2 EN_COMP3 EN_COMP4 EN_COMP5
+ EN_COMP6 EN_COMP7 VBP OUTB0 OUTB1 OUTB2 OUTB3 OUTB4 OUTB5 OUTB6 OUTB7
+ VDD VSS

* LADDER
* Tap 7 is the VREFH node itself, so slice 7 takes its reference straight from that port.
XLADDER VREFH VREFL EN_LADDER T0 T1 T2 T3 T4 T5 T6 VSS ladder

* SLICES
XCOMP0 VIN T0 EN_COMP0 VBP OUTB0 VDD VSS comparator
XCOMP1 VIN T1 EN_COMP1 VBP OUTB1 VDD VSS comparator
XCOMP2 VIN T2 EN_COMP2 VBP OUTB2 VDD VSS comparator
XCOMP3 VIN T3 EN_COMP3 VBP OUTB3 VDD VSS comparator
XCOMP4 VIN T4 EN_COMP4 VBP OUTB4 VDD VSS comparator
XCOMP5 VIN T5 EN_COMP5 VBP OUTB5 VDD VSS comparator
XCOMP6 VIN T6 EN_COMP6 VBP OUTB6 VDD VSS comparator
XCOMP7 VIN VREFH EN_COMP7 VBP OUTB7 VDD VSS comparator
.ends bank
