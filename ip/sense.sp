* ----------------------------------------------------------------------
* sense.sp   skewed sensing inverter and edge sharpener
* ----------------------------------------------------------------------
.subckt sense VDD VSS X S SB

* skewed sensing inverter
* The NMOS is made three times as strong as the PMOS, which puts the DC trip
* point at 0.37 to 0.40 V over the corners, about 0.1 V above X at the start
* of the ramp for a full-scale input. The lower crossing shortens the ramp
* by about 60 ps at slow_cold, where the latest crossing comes close to the
* fall of PH2.
XMN   sx  X   VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u   $ WL of 2 um2 for the threshold offset budget
XMP   sx  X   VDD  VDD  sg13_lv_pmos  w=2u  l=0.5u   $ WL of 1 um2

* edge sharpener
* The sensing inverter falls over about 300 ps on the ramp. Two gain stages
* bring S to about 50 ps, so the trim current alone sets the trim step.
XMN2  SB  sx  VSS  VSS  sg13_lv_nmos  w=4u  l=0.13u  $ also sets the reset edge in PH1
XMP2  SB  sx  VDD  VDD  sg13_lv_pmos  w=4u  l=0.13u  $ SB also drives the dump NOR
XMN3  S   SB  VSS  VSS  sg13_lv_nmos  w=6u  l=0.13u  ng=2  $ drives the trim switch and the enable NAND
XMP3  S   SB  VDD  VDD  sg13_lv_pmos  w=8u  l=0.13u  ng=2

.ends sense
