* ------------------------------------------------------------------
* outbuf.sp   two-stage buffer for the TDC
* ------------------------------------------------------------------
.subckt outbuf VDD VSS A Y

* first stage
* The trim step scales with the level on A at which this stage decides.
* A strong PMOS puts that level a little above VDD/2, where the NMOS has
* overdrive even at slow_cold, so the level moves least over the corners
* (0.68 V at typ, about 7% each way between ss and ff).
XMN1  n  A  VSS  VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1
XMP1  n  A  VDD  VDD  sg13_lv_pmos  w=12u   l=0.13u  ng=6

* second stage
XMP2  Y  n  VDD  VDD  sg13_lv_pmos  w=3u    l=0.13u  ng=1  $ drives the flop clock and inv_4 load
XMN2  Y  n  VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ reset: falls 200 ps after PH1 at fast_hot (pulse above 300 ps), 460 ps at slow_cold

.ends outbuf
