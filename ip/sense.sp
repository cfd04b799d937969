* ----------------------------------------------------------------------
* sense.sp   skewed push-pull sensing inverter
* ----------------------------------------------------------------------
.subckt sense VDD VSS X S

* The NMOS is made twice as strong as the PMOS, so that on a 0.55 V/ns ramp
* S passes VDD/2 when X is near 0.51 V (0.49 to 0.54 V over the corners).
* That keeps the source saturated up to the crossing at 1.08 V, and stays
* well above the largest 0.3 V step.
XMN  S  X  VSS  VSS  sg13_lv_nmos  w=8u  l=0.5u  $ WL of 4 um2, twice the offset budget's minimum
XMP  S  X  VDD  VDD  sg13_lv_pmos  w=4u  l=0.5u  $ WL of 2 um2

.ends sense
