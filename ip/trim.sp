* ------------------------------------------------------------------
* trim.sp   5-bit current-starved delay trim
* ------------------------------------------------------------------
.subckt trim VDD VSS A Y VT T4 T3 T2 T1 T0

* Step between adjacent codes
*
*   step = Cu Veff / I        3.8 ps at typ
*
*   term   value at typ                                  spread over corners and crossings
*   Cu     two minimum MIMs in series (1.07 fF), less    +-10%  MIM corner, the largest term
*          the off-state plate load, about 1.0 fF
*   Veff   level on Y at which the buffer decides,       +-7%   process, ss above ff
*          0.68 V, set by the buffer's first stage       +-3%   supply, 1.08 to 1.32 V
*                                                        +-3%   temperature, cold above hot
*   I      18 copies of the 10 uA trim leg, 180 uA       +-2%   mirror and headroom at 1.08 V
*          IBIAS is fixed, so I has no temperature term of its own.
*
* The sign-off corners pair the wcs MIM with 1.08 V, the crossings pair
* it with 1.32 V, and ss sits at both slow corners. The largest step is
* the MSB's at slow_cold, 4.8 ps and 4% above the mean there, and the
* smallest reach is below the untrimmed code fast and hot at 1.08 V,
* 15 steps of 3.09 ps. They differ by 1.56, inside the 1.67 that a
* 3.0 to 5.0 ps window allows.

* starved current, steered
* The current runs in every phase. Between conversions it goes to VSS, so
* the starver stays saturated and none of its channel charge reaches Y
* when the edge comes.
XMP2     mid  VT   VDD  VDD  sg13_lv_pmos  w=72u    l=1u     ng=18  $ I: 18 copies of the 4u/1u leg diode, 180 uA centres the step
XMP1     Y    A    mid  VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=4   $ low drop keeps XMP2 saturated up to the trip point
XMPD     VSS  Ab   mid  VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=4   $ dump path, same drop as XMP1
XMN5     Ab   A    VSS  VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1
XMP5     Ab   A    VDD  VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=1

* bias decoupling
XMD      VDD  VT   VDD  VDD  sg13_lv_pmos  w=20u    l=10u    ng=2   $ about 2 pF, holds VT as mid moves at the edge

* trim node reset
* Y must be low before a new code opens a unit. A unit opened with Y still
* high has its plate pushed below ground at the reset and then loads Y
* more than an unused one, which put the MSB step 11% over the mean at
* slow_cold with a 3 um reset (Y at 0.36 V when the code changed).
XMN1     Y    A    VSS  VSS  sg13_lv_nmos  w=8u     l=0.13u  ng=2   $ Y under 0.2 V 90 ps after S rises at slow_cold

* capacitor bank
* Each unit is two minimum MIMs in series, which halves the current that
* a 4 ps step needs. The middle plates float and carry no DC information.
* Units of one bit share their plate nodes and a switch, drawn as m copies.
XC0A  Y   m0   cap_cmim  w=1.14u  l=1.14u  m=1   $ Cu: one LSB, MIM +-10%
XC0B  m0  b0   cap_cmim  w=1.14u  l=1.14u  m=1
XC1A  Y   m1   cap_cmim  w=1.14u  l=1.14u  m=2   $ bit 1
XC1B  m1  b1   cap_cmim  w=1.14u  l=1.14u  m=2
XC2A  Y   m2   cap_cmim  w=1.14u  l=1.14u  m=4   $ bit 2
XC2B  m2  b2   cap_cmim  w=1.14u  l=1.14u  m=4
XC3A  Y   m3   cap_cmim  w=1.14u  l=1.14u  m=8   $ bit 3
XC3B  m3  b3   cap_cmim  w=1.14u  l=1.14u  m=8
XC4A  Y   m4   cap_cmim  w=1.14u  l=1.14u  m=16  $ bit 4, on at code 10000
XC4B  m4  b4   cap_cmim  w=1.14u  l=1.14u  m=16

* bank switches
* Minimum switches keep the off-state plate junction and the charge
* injected at turn-off small, because a freshly opened unit otherwise
* loads Y more than one that has been open for several cycles.
XMS0  b0  T0   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  m=1   $ 10 ps RC, well below the ramp time
XMS1  b1  T1   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  m=2   $ one copy per unit
XMS2  b2  T2   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  m=4   $ one copy per unit
XMS3  b3  T3   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  m=8   $ one copy per unit
XMS4  b4  T4   VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  m=16  $ one copy per unit

.ends trim
