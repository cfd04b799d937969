* ------------------------------------------------------------------
* trim.sp   5-bit current-starved delay trim
* ------------------------------------------------------------------
.subckt trim VDD VSS A Y VT T4 T3 T2 T1 T0

* starved pull-up
XMP2  mid  VT   VDD  VDD  sg13_lv_pmos  w=48u   l=1u     ng=24  $ 24 fingers of the 2u/1u bias diode, 240 uA
XMP1  Y    A    mid  VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=2   $ low drop at the top of the swing
XMN3  Y    Ab   mid  VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ passes the low half of the swing
XMN4  Ab   A    VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ complement for XMN3 only
XMP4  Ab   A    VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ complement for XMN3 only

* bias decoupling
* The starving source sits at VDD so that the shared node is the drain,
* because a swinging source couples a 60 mV kick onto VT each edge.
XMD   VDD  VT   VDD  VDD  sg13_lv_pmos  w=20u   l=10u    ng=2   $ about 2 pF, holds VT across the edge

* reset pull-down
XMN1  Y    A    VSS  VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ fast reset edge

* capacitor bank
XC0   Y    b0   cap_cmim                w=1.14u  l=1.14u  m=1   $ minimum MIM, one LSB
XC1   Y    b1   cap_cmim                w=1.14u  l=1.14u  m=2   $ binary weight
XC2   Y    b2   cap_cmim                w=1.14u  l=1.14u  m=4   $ binary weight
XC3   Y    b3   cap_cmim                w=1.14u  l=1.14u  m=8   $ binary weight
XC4   Y    b4   cap_cmim                w=1.14u  l=1.14u  m=16  $ binary weight, on at code 10000
XMS0  b0   T0   VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  m=1   $ RC near 5 ps, scales with its unit
XMS1  b1   T1   VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  m=2   $ scales with its units
XMS2  b2   T2   VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  m=4   $ scales with its units
XMS3  b3   T3   VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  m=8   $ scales with its units
XMS4  b4   T4   VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  m=16  $ scales with its units

.ends
