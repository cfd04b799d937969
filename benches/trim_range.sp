* lazyslope trim range bench: all 32 trim codes at zero input
* ----------------------------------------------------------------------
* trim_range.sp   every delay trim code in one run
* ----------------------------------------------------------------------
.include ../ip/vtc_core.sp
.include ../ip/lazyslope.sp
.include harness.sp

.param vdd=1.2
.param period=2.5n
.param first=12
.param change=0

* supply, clock and zero input
VDD    vdd    0  {vdd}
VCLK   clks   0  pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
VINP   inps   0  0.6
VINN   inns   0  0.6
VRANGE range  0  0

* gain code 100
VGAIN2 gain2  0  {vdd}
VGAIN1 gain1  0  0
VGAIN0 gain0  0  0

* binary count
* Code k holds in cycle first+k, after 12 cycles for the bias legs to
* settle. Each bit changes at the clock edge that starts its cycle, once
* the trim node has been reset, so that a bank unit never opens while Y is
* high. The reset ends about 0.92 of a period into the cycle at slow_cold.
VTRIM0 trim0  0  pulse(0 {vdd} {(first+1)*period+change}  50p 50p {1*period-50p}  {2*period})
VTRIM1 trim1  0  pulse(0 {vdd} {(first+2)*period+change}  50p 50p {2*period-50p}  {4*period})
VTRIM2 trim2  0  pulse(0 {vdd} {(first+4)*period+change}  50p 50p {4*period-50p}  {8*period})
VTRIM3 trim3  0  pulse(0 {vdd} {(first+8)*period+change}  50p 50p {8*period-50p}  {16*period})
VTRIM4 trim4  0  pulse(0 {vdd} {(first+16)*period+change} 50p 50p {16*period-50p} {32*period})

XBENCH vdd 0 inps inns clks range gain2 gain1 gain0 trim4 trim3 trim2 trim1 trim0 outp outn harness

* The lead-in runs at whatever step the truncation error allows and the
* 5 ps step starts half a cycle before code 0 (the figures moved by under
* 0.01 ps at typ).
.control
save v(outp) v(outn)
set nostepsizelimit
stop when time = 28.75n
tran 5p 110n
unset nostepsizelimit
resume
set wr_singlescale
set wr_vecnames
wrdata trim_range.txt v(outp) v(outn)
rusage all
.endc
.end
