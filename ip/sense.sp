* ----------------------------------------------------------------------
* sense.sp   skewed sensing inverter and edge sharpener
* ----------------------------------------------------------------------
.subckt sense VDD VSS X S

* skewed sensing inverter
* The NMOS is made twice as strong as the PMOS, so that on a 0.55 V/ns ramp
* the output passes VDD/2 when X is near 0.55 V (0.53 to 0.59 V over the
* corners). That keeps the source saturated close to the crossing at 1.08 V,
* and stays well above the largest 0.3 V step.
XMN   sx  X   VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u   $ WL of 2 um2 for the threshold offset budget
XMP   sx  X   VDD  VDD  sg13_lv_pmos  w=2u  l=0.5u   $ WL of 1 um2

* edge sharpener
* The sensing inverter falls over about 300 ps on the ramp. Two gain stages
* bring S to about 50 ps, so the trim current alone sets the trim step.
XMN2  sy  sx  VSS  VSS  sg13_lv_nmos  w=2u  l=0.13u  $ also sets the reset edge in PH1
XMP2  sy  sx  VDD  VDD  sg13_lv_pmos  w=2u  l=0.13u
XMN3  S   sy  VSS  VSS  sg13_lv_nmos  w=3u  l=0.13u  $ drives the trim switch, steering and source stop
XMP3  S   sy  VDD  VDD  sg13_lv_pmos  w=4u  l=0.13u

.ends sense
