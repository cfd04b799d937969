* ----------------------------------------------------------------------
* biasgen.sp   four separate PMOS gate legs from IBIAS
* ----------------------------------------------------------------------
.subckt biasgen VDD VSS IBIAS VBP VBN VTP VTN

* input diode, 20 uA from the bench
* The mirror drains sit 0.24 to 0.54 V over the corners against 0.33 to
* 0.43 V on the diode, so every NMOS is 4 um long to hold the legs within 6%.
XMN0  IBIAS  IBIAS  VSS  VSS  sg13_lv_nmos  w=32u    l=4u    ng=16  $ 1.25 uA a finger, l of 4 um for output resistance

* source legs, 45 uA each
* The leg diode is eight source units at the units' current density, and
* the mirror 36 fingers at the input's, so the ratio holds over the
* corners. The size is set by the offset: each pair was the largest term
* of the current ratio between the halves at 2 units and 9 fingers.
XMN1  VBP    IBIAS  VSS  VSS  sg13_lv_nmos  w=72u    l=4u    ng=36  $ 36 fingers at 1.25 uA
XMP1  VBP    VBP    VDD  VDD  sg13_lv_pmos  w=6u     l=1.5u  ng=8   $ eight source units at 5.6 uA
XMN2  VBN    IBIAS  VSS  VSS  sg13_lv_nmos  w=72u    l=4u    ng=36  $ 36 fingers at 1.25 uA
XMP2  VBN    VBN    VDD  VDD  sg13_lv_pmos  w=6u     l=1.5u  ng=8   $ eight source units at 5.6 uA

* trim legs, 10 uA each
XMN3  VTP    IBIAS  VSS  VSS  sg13_lv_nmos  w=16u    l=4u    ng=8   $ half of IBIAS
XMP3  VTP    VTP    VDD  VDD  sg13_lv_pmos  w=4u     l=1u          $ trim starver reference, low overdrive for headroom at 1.08 V
XMN4  VTN    IBIAS  VSS  VSS  sg13_lv_nmos  w=16u    l=4u    ng=8   $ half of IBIAS
XMP4  VTN    VTN    VDD  VDD  sg13_lv_pmos  w=4u     l=1u          $ trim starver reference, low overdrive for headroom at 1.08 V

* leg decoupling
* Each leg keeps its own gate capacitor, so that the kick of one half never reaches the other.
XMC1  VDD    VBP    VDD  VDD  sg13_lv_pmos  w=10u    l=5u    ng=1   $ about 0.5 pF, with the gates a 4 ns leg
XMC2  VDD    VBN    VDD  VDD  sg13_lv_pmos  w=10u    l=5u    ng=1   $ about 0.5 pF, with the gates a 4 ns leg
XMC3  VDD    VTP    VDD  VDD  sg13_lv_pmos  w=10u    l=5u          $ about 0.5 pF to VDD
XMC4  VDD    VTN    VDD  VDD  sg13_lv_pmos  w=10u    l=5u          $ about 0.5 pF to VDD
XMC5  IBIAS  VSS    VSS  VSS  sg13_lv_nmos  w=10u    l=5u          $ holds the shared NMOS gate against leg kicks

.ends biasgen
