* ----------------------------------------------------------------------
* c2bank.sp   range-switched C2 between Y and X
* ----------------------------------------------------------------------
.subckt c2bank VDD VSS X Y RANGE PH1

* fixed section, 2 units
XCF1  X      Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit
XCF2  X      Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit

* switched section, 4 units
* The parasitics of A and Y and the charge taken by S2 make an 8-unit bank
* give 2.4 times the gain of the 2-unit one. With 6 units in all the ratio
* comes near 2, as the two ranges need.
* The switch sits on the X side, so that it can only open at one X voltage
* for every input. A switch on Y would open part way up the ramp.
XCS1  inner  Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit
XCS2  inner  Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit
XCS3  inner  Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit
XCS4  inner  Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit
XMR   X      RANGE  inner  VSS  sg13_lv_nmos  w=4u  l=0.13u  $ 100 fF shares in 15 ps with 0.3 V overdrive at slow_cold

* inner plate reset
XMZ   inner  PH1    VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  $ clears 100 fF well inside PH1

.ends c2bank
