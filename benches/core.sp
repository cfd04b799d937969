* lazyslope core bench: one half-channel core converting two staircases
* ----------------------------------------------------------------------
* core.sp   half-channel core with its drivers and next stage
* ----------------------------------------------------------------------
.include ../ip/pulsegen.sp
.include ../ip/biasgen.sp
.include ../ip/trim.sp
.include ../ip/outbuf.sp

.param vdd=1.2
.param period=2.5n
.param lead=3
.param change='-0.32*period'
.param edge=50p

* range 1 levels in cycles lead to lead+8, range 2 from lead+10
* Each level is 90% of full scale in nine equal steps, set in the track
* phase before its cycle. RANGE changes one cycle ahead of range 2.
.param first1='lead'
.param first2='lead+10'
.param step1='0.9*0.5/8'
.param step2='0.9*0.25/8'
.param low1='0.6-4*step1'
.param low2='0.6-4*step2'
.func at(cycle) '(cycle)*period+change'

* supply, clock and bias
VDD    vdd    0      {vdd}
VCLK   clks   0      pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
RCLK   clks   clk    50
IBIAS  vdd    ibias  20u

* staircase input through 50 ohm
VIN    ins    0      pwl(0 0.6
+ {at(first1+0)} 0.6            {at(first1+0)+edge} {low1+0*step1}
+ {at(first1+1)} {low1+0*step1} {at(first1+1)+edge} {low1+1*step1}
+ {at(first1+2)} {low1+1*step1} {at(first1+2)+edge} {low1+2*step1}
+ {at(first1+3)} {low1+2*step1} {at(first1+3)+edge} {low1+3*step1}
+ {at(first1+4)} {low1+3*step1} {at(first1+4)+edge} {low1+4*step1}
+ {at(first1+5)} {low1+4*step1} {at(first1+5)+edge} {low1+5*step1}
+ {at(first1+6)} {low1+5*step1} {at(first1+6)+edge} {low1+6*step1}
+ {at(first1+7)} {low1+6*step1} {at(first1+7)+edge} {low1+7*step1}
+ {at(first1+8)} {low1+7*step1} {at(first1+8)+edge} {low1+8*step1}
+ {at(first2+0)} {low1+8*step1} {at(first2+0)+edge} {low2+0*step2}
+ {at(first2+1)} {low2+0*step2} {at(first2+1)+edge} {low2+1*step2}
+ {at(first2+2)} {low2+1*step2} {at(first2+2)+edge} {low2+2*step2}
+ {at(first2+3)} {low2+2*step2} {at(first2+3)+edge} {low2+3*step2}
+ {at(first2+4)} {low2+3*step2} {at(first2+4)+edge} {low2+4*step2}
+ {at(first2+5)} {low2+4*step2} {at(first2+5)+edge} {low2+5*step2}
+ {at(first2+6)} {low2+5*step2} {at(first2+6)+edge} {low2+6*step2}
+ {at(first2+7)} {low2+6*step2} {at(first2+7)+edge} {low2+7*step2}
+ {at(first2+8)} {low2+7*step2} {at(first2+8)+edge} {low2+8*step2})
RIN    ins    in     50

* range, gain code 110 and trim code 10000
* Code 110 is the code that the gain search picks at slow_cold, where the
* latest crossing comes closest to the fall of PH2.
VRANGE range  0      pwl(0 0 {at(first2-1)} 0 {at(first2-1)+edge} {vdd})
VGAIN2 gain2  0      {vdd}
VGAIN1 gain1  0      {vdd}
VGAIN0 gain0  0      0

* drivers
XPG    vdd 0 clk ph1 ph1b ph2 ph2b  pulsegen
XBG    vdd 0 ibias vbp vbn vcp vcn vtp vtn  biasgen

* core under test
XDUT   vdd 0 in ph1 ph1b ph2 ph2b vbp vcp range gain2 gain1 gain0 s  vtc_core

* next stage: trim, output buffer and the TDC input
XTRIM  vdd 0 s t vtp vdd 0 0 0 0  trim
XBUF   vdd 0 t out  outbuf
XFF    q qb out 0 vdd vdd 0  sg13g2_dfrbp_1
XINV   yo out vdd 0  sg13g2_inv_4
XWO    out 0  cparasitic  c=15f

.control
save v(s) v(ph2)
tran 5p 58n
set wr_singlescale
set wr_vecnames
wrdata core.txt v(s) v(ph2)
rusage all
.endc
.end
