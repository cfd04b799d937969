* ------------------------------------------------------------------
* trim.sp   5-bit current-starved delay trim
* ------------------------------------------------------------------
.subckt trim VDD VSS A Y VT T4 T3 T2 T1 T0

* starved pull-up
XMP2     mid  VT  VDD  VDD  sg13_lv_pmos  w=50u    l=1u     ng=25  $ 25 copies of the 2u/1u bias diode, 250 uA
XMP1     Y    A   mid  VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=4   $ low drop keeps XMP2 saturated up to the trip point

* bias decoupling
XMD      VDD  VT  VDD  VDD  sg13_lv_pmos  w=20u    l=10u    ng=2   $ about 2 pF, holds VT across the edge

* delayed reset
* The reset pull-down is released about 150 ps after A falls. XMP2 sits in
* triode while idle, and the charge freed from its channel must drain to
* VSS rather than onto Y, because it would otherwise swamp the trim steps.
XMN5     Ab   A   VSS  VSS  sg13_lv_nmos  w=0.4u   l=0.2u   ng=1   $ long channel sets the hold time
XMP5     Ab   A   VDD  VDD  sg13_lv_pmos  w=0.8u   l=0.2u   ng=1   $ long channel sets the hold time
XMN6     Ad   Ab  VSS  VSS  sg13_lv_nmos  w=0.4u   l=0.2u   ng=1   $ long channel sets the hold time
XMP6     Ad   Ab  VDD  VDD  sg13_lv_pmos  w=0.8u   l=0.2u   ng=1   $ long channel sets the hold time
XMN1     Y    Ad  VSS  VSS  sg13_lv_nmos  w=6u     l=0.13u  ng=1   $ sinks the channel charge with Y near VSS

* capacitor bank
* Units of one bit share a bottom-plate node and a switch, drawn as m copies.
XC0   Y   b0   cap_cmim      w=1.17u  l=1.14u  m=1   $ one LSB, near minimum MIM
XC1   Y   b1   cap_cmim      w=1.17u  l=1.14u  m=2   $ bit 1
XC2   Y   b2   cap_cmim      w=1.17u  l=1.14u  m=4   $ bit 2
XC3   Y   b3   cap_cmim      w=1.17u  l=1.14u  m=8   $ bit 3
XC4   Y   b4   cap_cmim      w=1.17u  l=1.14u  m=16  $ bit 4, on at code 10000

* bank switches
XMS0  b0  T0   VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  m=1   $ RC well below the ramp time
XMS1  b1  T1   VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  m=2   $ one copy per unit
XMS2  b2  T2   VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  m=4   $ one copy per unit
XMS3  b3  T3   VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  m=8   $ one copy per unit
XMS4  b4  T4   VSS  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  m=16  $ one copy per unit

.ends trim
