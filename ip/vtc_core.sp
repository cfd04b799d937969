* ----------------------------------------------------------------------
* vtc_core.sp   one half-channel of the shrink-sampling VTC
* ----------------------------------------------------------------------
.subckt vtc_core VDD VSS IN PH1 PH1B PH2 PH2B VB VC RANGE GAIN2 GAIN1 GAIN0 S

* sampling onto C1
XS1   VDD  VSS  IN  a  PH1  PH1B  bootswitch
XC1A  a    VSS  cap_cmim  w=4.03u  l=4.03u  $ C1, 4 units
XC1B  a    VSS  cap_cmim  w=4.03u  l=4.03u
XC1C  a    VSS  cap_cmim  w=4.03u  l=4.03u
XC1D  a    VSS  cap_cmim  w=4.03u  l=4.03u

* charge sharing into C2 and X
* Cp is made of the devices on X alone (about 95 fF): the sensing gate, the
* source drains, the steering and reset switches and the range switch. It
* holds the largest step near 0.28 V, so no MIM is added.
XS2   VDD  VSS  a   y  PH2  PH2B  bootswitch
XC2   VDD  VSS  x   y  RANGE  PH1  c2bank
* reset in PH1
XMRX  x    PH1  VSS  VSS  sg13_lv_nmos  w=4u    l=0.13u  $ clears X in 0.1 ns, so that S and the outputs reset before the period ends at slow_cold
XMRY  y    PH1  VSS  VSS  sg13_lv_nmos  w=2u    l=0.13u  $ 1u left the last sample in the next dt, 6 ps after a full-scale step at slow_hot; 0.2 ps at 2u

* ramp and sensing
XSRC  VDD  VSS  x   VB  VC  enb  sy  GAIN2  GAIN1  GAIN0  csource
XSEN  VDD  VSS  x   S   sy  sense

* source stop after the crossing
* The source is switched off about 40 ps after S falls, which holds X
* near 0.6 V and Y under 1.2 V for the rest of PH2. S is already two gain
* stages after the sensing inverter, which gives the delay.
* The NAND takes a local copy of PH2, so that the kick of its output at
* this half's crossing stays off the phase line that the other half shares.
* The rising PH2 edge through ph2l and enb starts the ramp, and enb also
* drives the steering switch through 12 fF of wire, so the enabling edges
* are driven hard. The stopping edges stay small, because they are not
* timed.
XMLP   ph2l PH2B VDD  VDD  sg13_lv_pmos  w=3u    l=0.13u  $ ph2l rise, 7 fF of wire
XMLN   ph2l PH2B VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  $ local PH2 copy
XMNAP1 enb  ph2l VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  $ source stop, not timed
XMNAP2 enb  S    VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  $ source stop, not timed
XMNAN1 enb  ph2l stack VSS  sg13_lv_nmos  w=6u    l=0.13u  ng=2  $ enb fall, XMSX and 12 fF of wire
XMNAN2 stack S    VSS  VSS  sg13_lv_nmos  w=6u    l=0.13u  ng=2  $ on before PH2

.ends vtc_core
