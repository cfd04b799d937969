* ------------------------------------------------------------------
* bootswitch.sp   bootstrapped NMOS sampling switch
* ------------------------------------------------------------------
.subckt bootswitch VDD VSS A B ON ONB

* Main switch
XMS    A     gate  B     VSS   sg13_lv_nmos  w=8u    l=0.13u  ng=4  $ low Ron for S2 charge sharing

* Bootstrap capacitor
XCB    cbt   cbb   cap_cmim            w=11.5u  l=11.5u             $ 200 fF against about 40 fF of gate load
XWB    cbb   VSS   cparasitic          c=5f                         $ bottom plate and wiring estimate
XWT    cbt   VSS   cparasitic          c=2f                         $ top plate wiring estimate
XWG    gate  VSS   cparasitic          c=3f                         $ gate wiring estimate

* Charge path
* The charger is a PMOS gated by the switch gate, so it has full drive from a cold start.
* The series device opens on the ON edge, before the gate rises, to avoid bleeding cbt into VDD.
XMC    cbt   gate  chg   cbt   sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ refills cbt within one off phase
XMCS   chg   ON    VDD   cbt   sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ opens on the ON edge
XMBL   cbb   ONB   VSS   VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ bottom plate reset, sees at most A

* Gate drive
XMP    gate  pg    cbt   cbt   sg13_lv_pmos  w=8u    l=0.13u  ng=4  $ gate pull-up from cbt
XMIN   cbb   gate  A     VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ lifts bottom plate to A
* The unboosted pair ties the plate to A from the ON edge, before the gate has risen.
XMAN   cbb   ON    A     VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ plate to A, low inputs
XMAP   cbb   ONB   A     VDD   sg13_lv_pmos  w=4u    l=0.13u  ng=1  $ plate to A, high inputs
XMPU   pg    ON    VDD   VDD   sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ holds MP off between samples
XMTN   pg    ON    cbb   VSS   sg13_lv_nmos  w=4u    l=0.13u  ng=1  $ pulls pg to the plate
* The PMOS half passes A above VDD minus a threshold, which keeps MP within 1.6 V.
XMTP   pg    ONB   cbb   pg    sg13_lv_pmos  w=3u    l=0.13u  ng=1  $ own well, pg is the highest side

* Gate discharge
XMCAS  gate  VDD   mid   VSS   sg13_lv_nmos  w=6u    l=0.13u  ng=2  $ cascode, limits Vds on MOFF
XMOFF  mid   ONB   VSS   VSS   sg13_lv_nmos  w=6u    l=0.13u  ng=2  $ gate fall 30 ps typ, 41 ps slow_cold

.ends bootswitch
