* ----------------------------------------------------------------------
* sense.sp   skewed sensing inverter and edge sharpener
* ----------------------------------------------------------------------
.subckt sense VDD VSS X S SB

* skewed sensing inverter
* Both devices keep the offset budget's gate areas at a quarter micron of
* length. On a 0.55 V/ns ramp the chain then brings S down about 30 mV of X
* sooner at slow_cold than at half a micron (about 55 ps), and the PMOS,
* four times as strong, restores sx sooner when X is reset, which lets PH2
* run longer. The DC trip point sits at 0.45 to 0.46 V over the corners
* (block runs), well above the largest step at X.
XMN   sx  X   VSS  VSS  sg13_lv_nmos  w=8u  l=0.25u  ng=3  $ WL of 2 um2 for the threshold offset budget
XMP   sx  X   VDD  VDD  sg13_lv_pmos  w=4u  l=0.25u         $ WL of 1 um2

* edge sharpener
* The sensing inverter falls over about 300 ps on the ramp. Two gain stages
* bring S to about 50 ps, so the trim current alone sets the trim step.
XMN2  SB  sx  VSS  VSS  sg13_lv_nmos  w=4u  l=0.13u  $ also sets the reset edge in PH1
XMP2  SB  sx  VDD  VDD  sg13_lv_pmos  w=4u  l=0.13u  $ SB also drives the dump NOR
XMN3  S   SB  VSS  VSS  sg13_lv_nmos  w=6u  l=0.13u  ng=2  $ drives the trim switch and the enable NAND
XMP3  S   SB  VDD  VDD  sg13_lv_pmos  w=8u  l=0.13u  ng=2

.ends sense
