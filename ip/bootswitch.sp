* ------------------------------------------------------------------
* bootswitch.sp   bootstrapped NMOS sampling switch
* ------------------------------------------------------------------
.subckt bootswitch VDD VSS A B ON ONB

* Main switch
XMS    A     gate  B     VSS   sg13_lv_nmos  w=6u    l=0.13u  ng=2  $ settling is set by the gate rise, 4u to 8u moved it under 3%

* Bootstrap capacitor
XCB    cbt   cbb   cap_cmim            w=12u    l=12u              $ 218 fF, gives Vgs near 0.85 VDD against the gate load

* Charge path
XMC    cbt   gate  chg   cbt   sg13_lv_pmos  w=3u    l=0.13u  ng=2  $ refills cbt within one off phase at slow_cold
XMCS   chg   ON    VDD   cbt   sg13_lv_pmos  w=3u    l=0.13u  ng=2  $ floats the top plate from the ON edge
XMBL   cbb   ONB   VSS   VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ bottom plate reset, sees at most A

* Start pulse
* pg is pulled to ground for one inverter delay after ON rises, with cbb tied to it
* through XMTN, so the gate rises before cbb is lifted and no device sees VDD + A.
XMDP   ond   ON    VDD   VDD   sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  $ slow rise, ond only has to be back by the next ON
XMDN   ond   ON    VSS   VSS   sg13_lv_nmos  w=4u    l=0.13u  ng=1  $ short pulse, limits XMIN current into the held plate
XMTG   pg    ON    pgs   VSS   sg13_lv_nmos  w=6u    l=0.13u  ng=2  $ pulls pg to ground during the start pulse
XMTS   pgs   ond   VSS   VSS   sg13_lv_nmos  w=6u    l=0.13u  ng=2  $ same as XMTG

* Gate drive
XMP    gate  pg    cbt   cbt   sg13_lv_pmos  w=8u    l=0.13u  ng=4  $ gate pull-up from cbt, 16u gave no faster edge
XMIN   cbb   gate  A     VSS   sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ lifts bottom plate to A, 1.5u slowed settling
XMAP   cbb   ond   A     VDD   sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ helps XMIN for high A, opens after the pulse
XMPU   pg    ON    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ lifts pg at the OFF edge, 0.5u let it undershoot to -0.29 V
XMTN   pg    ON    cbb   VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ ties pg to cbb, needed for settling
XMTB   pg    gate  cbb   VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ keeps pg on cbb when A is above VDD - Vth

* Gate precharge and discharge
* The off driver doubles as a precharge. XMGP lifts mid to VDD when ONB falls, so XMCAS
* charges the gate from VDD to about VDD - Vth before the bootstrap cap takes over.
XMCAS  gate  VDD   mid   VSS   sg13_lv_nmos  w=11u   l=0.13u  ng=4  $ cascode, keeps Vds of XMOFF and XMGP within VDD
XMOFF  mid   ONB   VSS   VSS   sg13_lv_nmos  w=11u   l=0.13u  ng=4  $ gate fall 90-10 at most 40 ps at slow_cold
XMGP   mid   ONB   VDD   VDD   sg13_lv_pmos  w=6u    l=0.13u  ng=2  $ precharge source for the gate through XMCAS

.ends bootswitch
