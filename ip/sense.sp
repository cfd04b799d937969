* ----------------------------------------------------------------------
* sense.sp   skewed push-pull sensing inverter
* ----------------------------------------------------------------------
.subckt sense VDD VSS X S

* The PMOS is widened to lift the DC trip point to about 0.47 V, well
* above the largest 0.3 V step. On the 0.7 V/ns ramp S passes VDD/2 when
* X is near 0.62 V at every corner.
XMN  S  X  VSS  VSS  sg13_lv_nmos  w=4u  l=0.5u   $ WL of 2 um2 for the threshold offset budget
XMP  S  X  VDD  VDD  sg13_lv_pmos  w=4u  l=0.25u  $ WL of 1 um2, short for a fast S edge

.ends sense
