* ----------------------------------------------------------------------
* csource.sp   PMOS ramp source with 3-bit coarse gain
* ----------------------------------------------------------------------
.subckt csource VDD VSS X VB ENB GAIN2 GAIN1 GAIN0

* gain bit complements
XMI0P  g0b    GAIN0  VDD    VDD  sg13_lv_pmos  w=0.5u   l=0.13u         $ static pin, minimum size
XMI0N  g0b    GAIN0  VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u         $ static pin, minimum size
XMI1P  g1b    GAIN1  VDD    VDD  sg13_lv_pmos  w=0.5u   l=0.13u         $ static pin, minimum size
XMI1N  g1b    GAIN1  VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u         $ static pin, minimum size
XMI2P  g2b    GAIN2  VDD    VDD  sg13_lv_pmos  w=0.5u   l=0.13u         $ static pin, minimum size
XMI2N  g2b    GAIN2  VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u         $ static pin, minimum size

* source units, 5.6 uA each
* Overdrive near 0.5 V and l of 1.5 um keep the current flat over the step,
* and saturated up to the trip point at 1.08 V. The base is 10.5 units, so
* that fast_hot needs code 001, typ code 010 and slow_cold code 110.
XMSB   drain  VB     VDD    VDD  sg13_lv_pmos  w=7.5u   l=1.5u   ng=10  $ 10 units
XMSH   drain  VB     VDD    VDD  sg13_lv_pmos  w=0.375u l=1.5u   ng=1   $ half unit, code 0 at 75% of mid code
XMS0   d0     VB     VDD    VDD  sg13_lv_pmos  w=0.75u  l=1.5u   ng=1   $ one step, 9% at code 001
XMS1   d1     VB     VDD    VDD  sg13_lv_pmos  w=1.5u   l=1.5u   ng=2   $ two steps
XMS2   d2     VB     VDD    VDD  sg13_lv_pmos  w=3u     l=1.5u   ng=4   $ four steps

* branch steering
* Every unit conducts at every code, and a branch that is off is steered
* to its own dump. An off branch then has no floating node on the ramp,
* and the load on VB does not change with the code.
XMB0N  drain  GAIN0  d0     VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1   $ a third of the drop of the ramp path
XMB0P  drain  g0b    d0     VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XMB1N  drain  GAIN1  d1     VSS  sg13_lv_nmos  w=0.6u   l=0.13u  ng=2
XMB1P  drain  g1b    d1     VDD  sg13_lv_pmos  w=1.2u   l=0.13u  ng=2
XMB2N  drain  GAIN2  d2     VSS  sg13_lv_nmos  w=1.2u   l=0.13u  ng=4
XMB2P  drain  g2b    d2     VDD  sg13_lv_pmos  w=2.4u   l=0.13u  ng=4
XMD0   VSS    GAIN0  d0     VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1   $ dump, holds an off branch near 0.55 V
XMD1   VSS    GAIN1  d1     VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=2
XMD2   VSS    GAIN2  d2     VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=4

* ramp enable
* The units never turn off, because a unit that turns on draws part of
* its channel charge (about 20 um2 of gate) out of X. Between ramps the
* current is dumped, which holds the drain near 0.7 V rather than at VDD.
XMENP  en     ENB    VDD    VDD  sg13_lv_pmos  w=4u     l=0.13u         $ en rise shuts the dump, 9 fF of wire
XMENN  en     ENB    VSS    VSS  sg13_lv_nmos  w=1u     l=0.13u         $ steering drive
XMONP  X      ENB    drain  VDD  sg13_lv_pmos  w=4u     l=0.13u         $ ramp path, upper half of the swing
XMONN  X      en     drain  VSS  sg13_lv_nmos  w=2u     l=0.13u         $ ramp path, lower half of the swing
XMOFF  VSS    en     drain  VDD  sg13_lv_pmos  w=4u     l=0.13u         $ dump path

.ends csource
