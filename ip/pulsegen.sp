* ------------------------------------------------------------------
* pulsegen.sp   non-overlapping sampling phases
* ------------------------------------------------------------------
.subckt pulsegen VDD VSS CLK PH1 PH1B PH2 PH2B

* clock split
XI1N   ckb   CLK   VSS   VSS   sg13_lv_nmos  w=8u   l=0.13u  ng=2   $ drives about 50 um of ckb gates
XI1P   ckb   CLK   VDD   VDD   sg13_lv_pmos  w=16u  l=0.13u  ng=4   $ fast ckb fall starts the sampling edge
XT1N   CLK   VDD   ck    VSS   sg13_lv_nmos  w=6u   l=0.13u  ng=2   $ pass gate delay matches the ckb inverter
XT1P   CLK   VSS   ck    VDD   sg13_lv_pmos  w=8u   l=0.13u  ng=2   $ pass gate delay matches the ckb inverter

* The clock input and the late feedback input of each gate are sized apart.
* The small feedback pull-up (nand) and pull-down (nor) only hold the node.

* phase 1 nand
XN1P1  n1    ckb   VDD   VDD   sg13_lv_pmos  w=20u  l=0.13u  ng=4   $ n1 rise sets the sampling edge
XN1P2  n1    f2b   VDD   VDD   sg13_lv_pmos  w=2u   l=0.13u  ng=1   $ hold only
XN1N1  n1    f2b   m1    VSS   sg13_lv_nmos  w=18u  l=0.13u  ng=4   $ late input next to output, PH1 rise
XN1N2  m1    ckb   VSS   VSS   sg13_lv_nmos  w=18u  l=0.13u  ng=4   $ same stack width

* phase 1 nor
XO1N1  o1    ck    VSS   VSS   sg13_lv_nmos  w=10u  l=0.13u  ng=2   $ PH1B rise aligned with PH1 fall
XO1N2  o1    f2    VSS   VSS   sg13_lv_nmos  w=1u   l=0.13u  ng=1   $ hold only
XO1P1  o1    f2    s1    VDD   sg13_lv_pmos  w=18u  l=0.13u  ng=4   $ late input next to output, PH1B fall
XO1P2  s1    ck    VDD   VDD   sg13_lv_pmos  w=18u  l=0.13u  ng=4   $ same stack width

* late clock for the end of PH2
* PH2 ends on a delayed copy of the clock, which gives the ramp about
* 200 ps more at typ, 300 ps at slow_cold and 140 ps at fast_hot. Its rise
* and the sampling edge still follow the clock. PH1 waits for PH2 through
* its feedback, so the track phase is that much shorter. The delay follows
* the MOS corner, as the ramp's need does.
XL1P   ckd1  ck    VDD   VDD   sg13_lv_pmos  w=1u   l=0.13u  ng=1   $ small stage sets the delay
XL1N   ckd1  ck    VSS   VSS   sg13_lv_nmos  w=0.5u l=0.13u  ng=1
XL2P   ckd2  ckd1  VDD   VDD   sg13_lv_pmos  w=4u   l=0.13u  ng=1   $ drives the split below
XL2N   ckd2  ckd1  VSS   VSS   sg13_lv_nmos  w=2u   l=0.13u  ng=1
XL3P   ckbd  ckd2  VDD   VDD   sg13_lv_pmos  w=4u   l=0.13u  ng=1
XL3N   ckbd  ckd2  VSS   VSS   sg13_lv_nmos  w=2u   l=0.13u  ng=1
XL4N   ckd2  VDD   ckd   VSS   sg13_lv_nmos  w=2u   l=0.13u  ng=1   $ pass gate delay matches XL3
XL4P   ckd2  VSS   ckd   VDD   sg13_lv_pmos  w=3u   l=0.13u  ng=1

* phase 2 gate, n2 = not(f1b and (ck or ckd))
XN2P1  n2    ck    p2    VDD   sg13_lv_pmos  w=12u  l=0.13u  ng=2   $ PH2 fall edge, stacked
XN2P3  p2    ckd   VDD   VDD   sg13_lv_pmos  w=12u  l=0.13u  ng=2   $ ckd falls last
XN2P2  n2    f1b   VDD   VDD   sg13_lv_pmos  w=2u   l=0.13u  ng=1   $ hold only
XN2N1  n2    f1b   m2    VSS   sg13_lv_nmos  w=12u  l=0.13u  ng=4   $ late input next to output, PH2 rise
XN2N2  m2    ck    VSS   VSS   sg13_lv_nmos  w=12u  l=0.13u  ng=4   $ same stack width
XN2N3  m2    ckd   VSS   VSS   sg13_lv_nmos  w=2u   l=0.13u  ng=1   $ holds PH2 while ckd is high

* phase 2 bar gate, o2 = not(f1 or (ckb and ckbd))
XO2N1  o2    ckb   q2    VSS   sg13_lv_nmos  w=4u   l=0.13u  ng=1   $ PH2B rise aligned with PH2 fall, stacked
XO2N3  q2    ckbd  VSS   VSS   sg13_lv_nmos  w=4u   l=0.13u  ng=1   $ ckbd rises last
XO2N2  o2    f1    VSS   VSS   sg13_lv_nmos  w=1u   l=0.13u  ng=1   $ hold only
XO2P1  o2    f1    s2    VDD   sg13_lv_pmos  w=22u  l=0.13u  ng=4   $ late input next to output, PH2B fall
XO2P2  s2    ckb   VDD   VDD   sg13_lv_pmos  w=22u  l=0.13u  ng=4   $ same stack width
XO2P3  s2    ckbd  VDD   VDD   sg13_lv_pmos  w=4u   l=0.13u  ng=1   $ holds PH2B low while ckbd is low

* Feedback is taken from the loaded lines, so a phase cannot start before the
* other has crossed at its load. These four inverters set both gaps.

* feedback inverters
XF1N   f1b   PH1   VSS   VSS   sg13_lv_nmos  w=1u   l=0.13u  ng=1   $ non-critical edge
XF1P   f1b   PH1   VDD   VDD   sg13_lv_pmos  w=5u   l=0.13u  ng=1   $ rise sets gap PH1 fall to PH2 rise
XF2N   f1    PH1B  VSS   VSS   sg13_lv_nmos  w=5u   l=0.13u  ng=1   $ fall starts PH2B fall
XF2P   f1    PH1B  VDD   VDD   sg13_lv_pmos  w=2u   l=0.13u  ng=1   $ non-critical edge
XF3N   f2b   PH2   VSS   VSS   sg13_lv_nmos  w=1u   l=0.13u  ng=1   $ non-critical edge
XF3P   f2b   PH2   VDD   VDD   sg13_lv_pmos  w=7u   l=0.13u  ng=1   $ rise sets gap PH2 fall to PH1 rise
XF4N   f2    PH2B  VSS   VSS   sg13_lv_nmos  w=6u   l=0.13u  ng=1   $ fall starts PH1B fall
XF4P   f2    PH2B  VDD   VDD   sg13_lv_pmos  w=2u   l=0.13u  ng=1   $ non-critical edge

* output drivers
XD1N   PH1   n1    VSS   VSS   sg13_lv_nmos  w=34u  l=0.13u  ng=10  $ 80 fF + 10 fF wire, 35 ps sampling edge at slow_cold
XD1P   PH1   n1    VDD   VDD   sg13_lv_pmos  w=40u  l=0.13u  ng=10  $ 80 fF + 10 fF wire, 50 ps rise at slow_cold
XD2N   PH1B  o1    VSS   VSS   sg13_lv_nmos  w=12u  l=0.13u  ng=4   $ 40 fF + 10 fF wire, 50 ps at slow_cold
XD2P   PH1B  o1    VDD   VDD   sg13_lv_pmos  w=20u  l=0.13u  ng=6   $ 40 fF + 10 fF wire, 50 ps at slow_cold
XD3N   PH2   n2    VSS   VSS   sg13_lv_nmos  w=12u  l=0.13u  ng=4   $ end of PH2, not timed, keeps pace with XD4P
XD3P   PH2   n2    VDD   VDD   sg13_lv_pmos  w=36u  l=0.13u  ng=10  $ 60 fF + 10 fF wire, 50 ps at slow_cold
XD4N   PH2B  o2    VSS   VSS   sg13_lv_nmos  w=12u  l=0.13u  ng=4   $ 40 fF + 10 fF wire, 50 ps at slow_cold
XD4P   PH2B  o2    VDD   VDD   sg13_lv_pmos  w=12u  l=0.13u  ng=4   $ end of PH2B, within 10 ps of PH2's fall
.ends
