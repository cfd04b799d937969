* ----------------------------------------------------------------------
* csource.sp   PMOS ramp source, steered by a cascode pair
* ----------------------------------------------------------------------
.subckt csource VDD VSS X VB VC ENB SB GAIN2 GAIN1 GAIN0

* gain bit complements
XMI0P  g0b    GAIN0  VDD    VDD  sg13_lv_pmos  w=0.5u   l=0.13u         $ static pin, minimum size
XMI0N  g0b    GAIN0  VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u         $ static pin, minimum size
XMI1P  g1b    GAIN1  VDD    VDD  sg13_lv_pmos  w=0.5u   l=0.13u         $ static pin, minimum size
XMI1N  g1b    GAIN1  VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u         $ static pin, minimum size
XMI2P  g2b    GAIN2  VDD    VDD  sg13_lv_pmos  w=0.5u   l=0.13u         $ static pin, minimum size
XMI2N  g2b    GAIN2  VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u         $ static pin, minimum size

* source units, 5.2 uA each
* About 0.25 V of overdrive leaves the units saturated with the common
* drain at 0.83 V at slow_cold and 1.08 V. Four times the old width keeps
* the current-ratio sigma at the lower overdrive. The gain spreads 1.31 to
* 1 over the corners at one current, so a base of 11 units and steps of one
* unit (7% of mid code) reach 1.42 to 1 between codes 001 and 110.
XMSB   drain  VB     VDD    VDD  sg13_lv_pmos  w=33u    l=1.5u   ng=11  $ 11 units
XMS0   d0     VB     VDD    VDD  sg13_lv_pmos  w=3u     l=1.5u   ng=1   $ one step
XMS1   d1     VB     VDD    VDD  sg13_lv_pmos  w=6u     l=1.5u   ng=2   $ two steps
XMS2   d2     VB     VDD    VDD  sg13_lv_pmos  w=12u    l=1.5u   ng=4   $ four steps

* branch steering
* An on branch joins the common drain. An off branch goes to VSS through
* a copy of the cascode at the same current density with its gate on VC,
* so its units see the common drain's voltage and no node floats. The
* gates of the copies move only with the gain code.
XMB0   drain  g0b    d0     VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1   $ 5 mV drop at 4.5 uA
XMB1   drain  g1b    d1     VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1
XMB2   drain  g2b    d2     VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=2
XMO0   VSS    o0     d0     VDD  sg13_lv_pmos  w=1.5u   l=0.3u   ng=1   $ cascode density, 1.5u a unit
XMO1   VSS    o1     d1     VDD  sg13_lv_pmos  w=3u     l=0.3u   ng=1
XMO2   VSS    o2     d2     VDD  sg13_lv_pmos  w=6u     l=0.3u   ng=1
XMO0P  o0     g0b    VDD    VDD  sg13_lv_pmos  w=0.5u   l=0.13u         $ off-path gates between VC and VDD, static
XMO0N  o0     g0b    VC     VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XMO1P  o1     g1b    VDD    VDD  sg13_lv_pmos  w=0.5u   l=0.13u
XMO1N  o1     g1b    VC     VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XMO2P  o2     g2b    VDD    VDD  sg13_lv_pmos  w=0.5u   l=0.13u
XMO2N  o2     g2b    VC     VSS  sg13_lv_nmos  w=0.3u   l=0.13u

* cascode and steering pair
* Headroom at slow_cold and 1.08 V, code 101: VC at 0.14 V puts the common
* drain at 0.80 V, so the units keep 0.28 V, and the cascode and XMSX hold
* the current within 0.5% with X up to 0.65 V, above the 0.59 V trip
* point. The cascode's gate never moves, so no gate charge reaches VC, VB
* sees no swing, and the common drain is the same whether the pair sends
* the current to X or to VSS.
XMC    cs     VC     drain  VDD  sg13_lv_pmos  w=24u    l=0.3u   ng=4   $ 1.5u a unit at mid code
XMSX   X      ENB    cs     VDD  sg13_lv_pmos  w=14u    l=0.13u  ng=4   $ to X, saturated while X is under its threshold
XMSD   VSS    dump   cs     VDD  sg13_lv_pmos  w=14u    l=0.13u  ng=4   $ to VSS, matched to XMSX

* turn-on kick and pedestal
* ENB's fall couples about 60 mV out of X through XMSX's overlap. A dummy
* with both ends on X takes the opposite edge, puts that charge back and
* adds twice as much again as a pedestal that is the same for every input,
* which wins about 70 ps at slow_cold, where the latest crossing comes close
* to the fall of PH2. X stays below the dummy's threshold there, so it never
* inverts.
XMENP  en     ENB    VDD    VDD  sg13_lv_pmos  w=2u     l=0.13u
XMENN  en     ENB    VSS    VSS  sg13_lv_nmos  w=1u     l=0.13u
XMK    X      en     X      VDD  sg13_lv_pmos  w=7u     l=0.13u  ng=2   $ 14 um of overlap edge, as XMSX on X

* steering drive
* Both switches are on together at the stop, so that the cascode never
* loses its drain: SB, one stage ahead of S, turns XMSD on before S turns
* ENB and XMSX off. At the start XMSD turns off as ENB falls. The current
* splits by the gates alone there, because both switches are saturated
* while X is below their threshold.
XMGP1  gdp    ENB    VDD    VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=2  $ dump off, 10 fF of wire
XMGP2  dump   SB     gdp    VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=2
XMGN1  dump   ENB    VSS    VSS  sg13_lv_nmos  w=1u     l=0.13u         $ dump on after PH2 without a crossing
XMGN2  dump   SB     VSS    VSS  sg13_lv_nmos  w=2u     l=0.13u         $ dump on at the crossing

.ends csource
