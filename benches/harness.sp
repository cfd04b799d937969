* ----------------------------------------------------------------------
* harness.sp   converter with its bench source impedances and loads
* ----------------------------------------------------------------------
.subckt harness VDD VSS INPS INNS CLKS RANGE GAIN2 GAIN1 GAIN0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN

* source impedances and bias
RCLK    CLKS  clk    50
RINP    INPS  inp    50
RINN    INNS  inn    50
IIBIAS  VDD   ibias  20u

XDUT  VDD VSS inp inn clk ibias RANGE GAIN2 GAIN1 GAIN0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN  lazyslope

* next stage of the ring-oscillator TDC
XFFP   qp  qbp  OUTP  VSS  VDD  VDD  VSS  sg13g2_dfrbp_1
XINVP  yp  OUTP  VDD  VSS  sg13g2_inv_4
XWP    OUTP  VSS  cparasitic  c=15f
XFFN   qn  qbn  OUTN  VSS  VDD  VDD  VSS  sg13g2_dfrbp_1
XINVN  yn  OUTN  VDD  VSS  sg13g2_inv_4
XWN    OUTN  VSS  cparasitic  c=15f

.ends harness
