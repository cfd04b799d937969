* ----------------------------------------------------------------------
* biasgen.sp   separate PMOS gate legs from IBIAS
* ----------------------------------------------------------------------
.subckt biasgen VDD VSS IBIAS VBP VBN VCP VCN VTP VTN

* input diode, 20 uA from the bench
* The mirror drains sit 0.24 to 0.54 V over the corners against 0.33 to
* 0.43 V on the diode, so every NMOS is 4 um long to hold the legs within 6%.
* The source legs set the gain and take a cascode each, biased by a second
* diode on the input, which holds their mirror drains at the diode's
* voltage. Without it the source current rose 2% at slow_cold and 15% at
* fast_hot over its ratio.
XMN0  ibn    ibn    VSS  VSS  sg13_lv_nmos  w=32u    l=4u    ng=16  $ 1.25 uA a finger, l of 4 um for output resistance
XMN0C IBIAS  IBIAS  ibn  VSS  sg13_lv_nmos  w=16u    l=1u    ng=16  $ cascode bias, 1 um a finger

* source legs, 31 uA each
* The leg diode is six source units at the units' current density under
* a copy of the steering cascode, so that the units and their diode see
* one drain voltage at every corner. The mirror takes 25 fingers at the
* input's density. Each pair is a term of the current ratio between the
* halves, which sets its size. The mirror ratio centres the corners on the
* coarse codes for the extracted core.
XMN1  mbp    ibn    VSS  VSS  sg13_lv_nmos  w=50u    l=4u    ng=25  $ 25 fingers at 1.25 uA
XMN1C VBP    IBIAS  mbp  VSS  sg13_lv_nmos  w=25u    l=1u    ng=25  $ cascode at the bias diode's density
XMP1C VBP    VCP    bdp  VDD  sg13_lv_pmos  w=9u     l=0.3u  ng=2   $ cascode copy at 1.5 um a unit
XMP1  bdp    VBP    VDD  VDD  sg13_lv_pmos  w=18u    l=1.5u  ng=6   $ six source units at 5.2 uA
XMN2  mbn    ibn    VSS  VSS  sg13_lv_nmos  w=50u    l=4u    ng=25  $ 25 fingers at 1.25 uA
XMN2C VBN    IBIAS  mbn  VSS  sg13_lv_nmos  w=25u    l=1u    ng=25  $ cascode at the bias diode's density
XMP2C VBN    VCN    bdn  VDD  sg13_lv_pmos  w=9u     l=0.3u  ng=2   $ cascode copy at 1.5 um a unit
XMP2  bdn    VBN    VDD  VDD  sg13_lv_pmos  w=18u    l=1.5u  ng=6   $ six source units at 5.2 uA

* cascode bias legs, 5 uA each
* A long diode at high current density sets VC, so that the common drain
* sits 0.28 V under VDD at slow_cold and 0.44 V at fast_hot (VC 0.14 to
* 0.37 V over the corners). Only static gates hang on VC.
XMN5  VCP    ibn    VSS  VSS  sg13_lv_nmos  w=8u     l=4u    ng=4   $ 4 fingers at 1.25 uA
XMP5  VCP    VCP    VDD  VDD  sg13_lv_pmos  w=0.5u   l=1.7u         $ cascode bias, l sets the headroom split
XMN6  VCN    ibn    VSS  VSS  sg13_lv_nmos  w=8u     l=4u    ng=4   $ 4 fingers at 1.25 uA
XMP6  VCN    VCN    VDD  VDD  sg13_lv_pmos  w=0.5u   l=1.7u         $ cascode bias, l sets the headroom split

* trim legs, 10 uA each
XMN3  VTP    ibn    VSS  VSS  sg13_lv_nmos  w=16u    l=4u    ng=8   $ half of IBIAS
XMP3  VTP    VTP    VDD  VDD  sg13_lv_pmos  w=4u     l=1u          $ trim starver reference, low overdrive for headroom at 1.08 V
XMN4  VTN    ibn    VSS  VSS  sg13_lv_nmos  w=16u    l=4u    ng=8   $ half of IBIAS
XMP4  VTN    VTN    VDD  VDD  sg13_lv_pmos  w=4u     l=1u          $ trim starver reference, low overdrive for headroom at 1.08 V

* leg decoupling
* Each leg keeps its own gate capacitor, so that the kick of one half never reaches the other.
XMC1  VDD    VBP    VDD  VDD  sg13_lv_pmos  w=10u    l=5u    ng=1   $ about 0.5 pF, with the gates a 4 ns leg
XMC2  VDD    VBN    VDD  VDD  sg13_lv_pmos  w=10u    l=5u    ng=1   $ about 0.5 pF, with the gates a 4 ns leg
XMC3  VDD    VTP    VDD  VDD  sg13_lv_pmos  w=10u    l=5u          $ about 0.5 pF to VDD
XMC4  VDD    VTN    VDD  VDD  sg13_lv_pmos  w=10u    l=5u          $ about 0.5 pF to VDD
XMC5  VDD    VCP    VDD  VDD  sg13_lv_pmos  w=10u    l=5u    ng=1   $ about 0.5 pF to VDD
XMC6  VDD    VCN    VDD  VDD  sg13_lv_pmos  w=10u    l=5u    ng=1   $ about 0.5 pF to VDD

.ends biasgen
