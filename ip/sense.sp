* ----------------------------------------------------------------------
* sense.sp   skewed push-pull sensing inverter
* ----------------------------------------------------------------------
.subckt sense VDD VSS X S

* The NMOS is made twice as strong as the PMOS, so that on a 0.55 V/ns ramp
* S passes VDD/2 when X is near 0.55 V (0.53 to 0.59 V over the corners).
* That keeps the source saturated close to the crossing at 1.08 V, and stays
* well above the largest 0.3 V step.
XMN  S  X  VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u  $ WL of 2 um2 for the threshold offset budget
XMP  S  X  VDD  VDD  sg13_lv_pmos  w=2u  l=0.5u  $ WL of 1 um2

.ends sense
