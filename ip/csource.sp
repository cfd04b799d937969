* ----------------------------------------------------------------------
* csource.sp   PMOS ramp source with 3-bit coarse gain
* ----------------------------------------------------------------------
.subckt csource VDD VSS X VB ENB GAIN2 GAIN1 GAIN0

* gain bit complements
XMI0P  g0b  GAIN0  VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  $ static pin, minimum size
XMI0N  g0b  GAIN0  VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  $ static pin, minimum size
XMI1P  g1b  GAIN1  VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  $ static pin, minimum size
XMI1N  g1b  GAIN1  VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  $ static pin, minimum size
XMI2P  g2b  GAIN2  VDD  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  $ static pin, minimum size
XMI2N  g2b  GAIN2  VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  $ static pin, minimum size

* branch select switches
* One finger per unit, the base switch permanently closed, so that every
* unit sees the same source drop.
XMGB   sbase  VSS  VDD    VDD  sg13_lv_pmos  w=10u    l=0.13u  ng=10  $ base branch, always on
XMG0   s0     g0b  VDD    VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ 1 unit
XMG1   s1     g1b  VDD    VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=2   $ 2 units
XMG2   s2     g2b  VDD    VDD  sg13_lv_pmos  w=4u     l=0.13u  ng=4   $ 4 units

* source units, 5.6 uA each
* Overdrive near 0.5 V and l of 1.5 um keep the current flat over the step,
* and saturated up to the trip point at 1.08 V.
XMSB   drain  VB   sbase  VDD  sg13_lv_pmos  w=7.5u   l=1.5u   ng=10  $ 10 units, code 0 at 74% of mid code
XMS0   drain  VB   s0     VDD  sg13_lv_pmos  w=0.75u  l=1.5u   ng=1   $ one 7.4% step
XMS1   drain  VB   s1     VDD  sg13_lv_pmos  w=1.5u   l=1.5u   ng=2   $ two steps
XMS2   drain  VB   s2     VDD  sg13_lv_pmos  w=3u     l=1.5u   ng=4   $ four steps

* current steering
* The units never turn off. Their channel charge is large (about 20 um2 of
* gate), and a unit that turns on draws part of it out of X. Between ramps
* the current is dumped, so the drain stays near 0.5 V rather than at VDD.
XMENP  en     ENB    VDD    VDD  sg13_lv_pmos  w=1u    l=0.13u  $ steering drive
XMENN  en     ENB    VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  $ steering drive
XMONP  X      ENB    drain  VDD  sg13_lv_pmos  w=4u    l=0.13u  $ ramp path, upper half of the swing
XMONN  X      en     drain  VSS  sg13_lv_nmos  w=2u    l=0.13u  $ ramp path, lower half of the swing
XMOFF  VSS    en     drain  VDD  sg13_lv_pmos  w=4u    l=0.13u  $ dump path, holds the drain near 0.5 V

.ends csource
