* ----------------------------------------------------------------------
* c2bank.sp   range-switched C2 between Y and X
* ----------------------------------------------------------------------
.subckt c2bank VDD VSS X Y RANGE PH1

* fixed section, 2 units
XCF1  X      Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit
XCF2  X      Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit

* switched section, 6 units
* The switch sits on the X side, so that it can only open at one X voltage
* for every input. A switch on Y would open part way up the ramp.
XCS1  inner  Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit
XCS2  inner  Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit
XCS3  inner  Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit
XCS4  inner  Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit
XCS5  inner  Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit
XCS6  inner  Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit
XMR   X      RANGE  inner  VSS  sg13_lv_nmos  w=4u  l=0.13u  $ 150 fF shares in 15 ps with 0.3 V overdrive at slow_cold

* inner plate reset
XMZ   inner  PH1    VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  $ clears 150 fF well inside PH1

.ends c2bank
