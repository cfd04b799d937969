* ------------------------------------------------------------------
* trim.sp   5-bit current-starved delay trim
* ------------------------------------------------------------------
.subckt trim VDD VSS A Y VT T4 T3 T2 T1 T0

* starved pull-up
XMP2  mid  VT  VDD  VDD  sg13_lv_pmos  w=48u   l=1u     ng=24  $ 24 copies of the bias diode
XMP1  Y    A   mid  VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=2   $ switch drop small against starved source
XMN3  Y    Ab  mid  VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ carries the low half of the swing
XMN4  Ab   A   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ local complement of A
XMP4  Ab   A   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ local complement of A

* bias decoupling
XMD   VDD  VT  VDD  VDD  sg13_lv_pmos  w=20u   l=10u    ng=2   $ local VT decap against edge kick

* reset pull-down
XMN1  Y    A   VSS  VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ fast reset edge

* capacitor bank
XC0   Y    b0  cap_cmim      w=1.14u  l=1.14u  m=1   $ minimum MIM unit
XC1   Y    b1  cap_cmim      w=1.14u  l=1.14u  m=2   $ two units
XC2   Y    b2  cap_cmim      w=1.14u  l=1.14u  m=4   $ four units
XC3   Y    b3  cap_cmim      w=1.14u  l=1.14u  m=8   $ eight units
XC4   Y    b4  cap_cmim      w=1.14u  l=1.14u  m=16  $ sixteen units
XMS0  b0   T0  VSS  VSS  sg13_lv_nmos  w=0.6u  l=0.13u  m=1   $ switch scales with its unit
XMS1  b1   T1  VSS  VSS  sg13_lv_nmos  w=0.6u  l=0.13u  m=2   $ switch scales with its unit
XMS2  b2   T2  VSS  VSS  sg13_lv_nmos  w=0.6u  l=0.13u  m=4   $ switch scales with its unit
XMS3  b3   T3  VSS  VSS  sg13_lv_nmos  w=0.6u  l=0.13u  m=8   $ switch scales with its unit
XMS4  b4   T4  VSS  VSS  sg13_lv_nmos  w=0.6u  l=0.13u  m=16  $ switch scales with its unit

.ends
