* ------------------------------------------------------------------
* outbuf.sp   two-stage skewed buffer for the TDC
* ------------------------------------------------------------------
.subckt outbuf VDD VSS A Y

* first stage
XMN1  n  A  VSS  VSS  sg13_lv_nmos  w=2u  l=0.13u  ng=1  $ trips below mid-rail, inside the linear ramp
XMP1  n  A  VDD  VDD  sg13_lv_pmos  w=2u  l=0.13u  ng=1  $ reset only

* second stage
XMP2  Y  n  VDD  VDD  sg13_lv_pmos  w=6u  l=0.13u  ng=2  $ sharp rising edge into the TDC load
XMN2  Y  n  VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1  $ reset only

.ends
