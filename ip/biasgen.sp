* ----------------------------------------------------------------------
* biasgen.sp   four separate PMOS gate legs from IBIAS
* ----------------------------------------------------------------------
.subckt biasgen VDD VSS IBIAS VBP VBN VTP VTN

* input diode, 20 uA from the bench
* The mirror drains sit 0.24 to 0.54 V over the corners against 0.33 to
* 0.43 V on the diode, so every NMOS is 4 um long to hold the legs within 6%.
XMN0  IBIAS  IBIAS  VSS  VSS  sg13_lv_nmos  w=32u    l=4u    ng=16  $ 1.25 uA a finger, l of 4 um for output resistance

* source legs, 11.25 uA each
* The diode sits behind a replica of the branch switch, so that each
* source unit copies it at the same source voltage.
XMN1  VBP    IBIAS  VSS  VSS  sg13_lv_nmos  w=18u    l=4u    ng=9   $ 9 of 16 fingers
XMP1  VBP    VBP    rp2  VDD  sg13_lv_pmos  w=1.5u   l=1.5u  ng=2  $ two source units, 5.6 uA each
XMQ1  rp2    VSS    VDD  VDD  sg13_lv_pmos  w=2u     l=0.13u ng=2  $ replica of the branch switch
XMN2  VBN    IBIAS  VSS  VSS  sg13_lv_nmos  w=18u    l=4u    ng=9   $ 9 of 16 fingers
XMP2  VBN    VBN    rn2  VDD  sg13_lv_pmos  w=1.5u   l=1.5u  ng=2  $ two source units, 5.6 uA each
XMQ2  rn2    VSS    VDD  VDD  sg13_lv_pmos  w=2u     l=0.13u ng=2  $ replica of the branch switch

* trim legs, 10 uA each
XMN3  VTP    IBIAS  VSS  VSS  sg13_lv_nmos  w=16u    l=4u    ng=8   $ half of IBIAS
XMP3  VTP    VTP    VDD  VDD  sg13_lv_pmos  w=2u     l=1u          $ reference diode of the trim starver
XMN4  VTN    IBIAS  VSS  VSS  sg13_lv_nmos  w=16u    l=4u    ng=8   $ half of IBIAS
XMP4  VTN    VTN    VDD  VDD  sg13_lv_pmos  w=2u     l=1u          $ reference diode of the trim starver

* leg decoupling
* Each leg keeps its own gate capacitor, so that the kick of one half never reaches the other.
XMC1  VDD    VBP    VDD  VDD  sg13_lv_pmos  w=20u    l=5u    ng=2  $ about 1 pF to VDD
XMC2  VDD    VBN    VDD  VDD  sg13_lv_pmos  w=20u    l=5u    ng=2  $ about 1 pF to VDD
XMC3  VDD    VTP    VDD  VDD  sg13_lv_pmos  w=10u    l=5u          $ about 0.5 pF to VDD
XMC4  VDD    VTN    VDD  VDD  sg13_lv_pmos  w=10u    l=5u          $ about 0.5 pF to VDD
XMC5  IBIAS  VSS    VSS  VSS  sg13_lv_nmos  w=10u    l=5u          $ holds the shared NMOS gate against leg kicks

.ends biasgen
