* ------------------------------------------------------------------
* outbuf.sp   two-stage skewed buffer for the TDC
* ------------------------------------------------------------------
.subckt outbuf VDD VSS A Y

* first stage
XMN1  n  A  VSS  VSS  sg13_lv_nmos  w=8u    l=0.13u  ng=4  $ trips near 0.42 VDD and pulls n down soon after
XMP1  n  A  VDD  VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ reset only

* second stage
XMP2  Y  n  VDD  VDD  sg13_lv_pmos  w=3u    l=0.13u  ng=1  $ drives the flop clock and inv_4 load
XMN2  Y  n  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ reset only

.ends outbuf
