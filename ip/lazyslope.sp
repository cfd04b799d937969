* ----------------------------------------------------------------------
* lazyslope.sp   pseudo-differential shrink-sampling VTC, top level
* ----------------------------------------------------------------------
.subckt lazyslope VDD VSS INP INN CLK IBIAS RANGE GAIN2 GAIN1 GAIN0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN

* phases and bias
XPG   VDD  VSS  CLK    ph1  ph1b  ph2  ph2b  pulsegen
XBG   VDD  VSS  IBIAS  vbp  vbn   vcp  vcn  vtp  vtn   biasgen

* half-channels
XCP   VDD  VSS  INP  ph1  ph1b  ph2  ph2b  vbp  vcp  RANGE  GAIN2  GAIN1  GAIN0  sp  vtc_core
XCN   VDD  VSS  INN  ph1  ph1b  ph2  ph2b  vbn  vcn  RANGE  GAIN2  GAIN1  GAIN0  sn  vtc_core

* delay trims
* The N half carries the same trim held at code 10000, so that both halves
* see equal loads in the untrimmed state.
XTP   VDD  VSS  sp  tp  vtp  TRIM4  TRIM3  TRIM2  TRIM1  TRIM0  trim
XTN   VDD  VSS  sn  tn  vtn  VDD    VSS    VSS    VSS    VSS    trim

* output buffers
XOP   VDD  VSS  tp  OUTP  outbuf
XON   VDD  VSS  tn  OUTN  outbuf

* estimated wire loads, phase lines run to both halves
XWP1  ph1   VSS  cparasitic  c=20f
XWP1B ph1b  VSS  cparasitic  c=20f
XWP2  ph2   VSS  cparasitic  c=20f
XWP2B ph2b  VSS  cparasitic  c=20f

.ends lazyslope
