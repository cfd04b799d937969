* ----------------------------------------------------------------------
* c2bank.sp   range-switched C2 between Y and X
* ----------------------------------------------------------------------
.subckt c2bank VDD VSS X Y RANGE PH1

* fixed section, 2 units
XCF1  X      Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit
XCF2  X      Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit

* switched section, 2 units and two 14.6 fF trims
* The range-2 to range-1 gain ratio moves by about 0.5% for each fF of
* this section and by about 0.12% for each fF on A or on Y. The trim is
* set against the extracted core, whose wiring puts 26 fF on A and 35 fF
* on Y.
* The switch sits on the X side, so that it can only open at one X voltage
* for every input. A switch on Y would open part way up the ramp.
XCS1  inner  Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit
XCS2  inner  Y  cap_cmim  w=4.03u  l=4.03u  $ 25 fF unit
XCS3  inner  Y  cap_cmim  w=3.07u  l=3.07u  $ 14.6 fF trim
XCS4  inner  Y  cap_cmim  w=3.07u  l=3.07u  $ 14.6 fF trim
XMR   X      RANGE  inner  VSS  sg13_lv_nmos  w=4u  l=0.13u  $ 81 fF shares in 20 ps with 0.3 V overdrive at slow_cold

* inner plate reset
XMZ   inner  PH1    VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  $ clears 66 fF well inside PH1

.ends c2bank
