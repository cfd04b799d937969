* lazyslope offset bench: zero input, untrimmed, both ranges, gain codes in use
* ----------------------------------------------------------------------
* offset.sp   time offset at zero input in both ranges
* ----------------------------------------------------------------------
.include ../ip/vtc_core.sp
.include ../ip/lazyslope.sp
.include harness.sp

.param vdd=1.2
.param period=2.5n
.param switch='5*period-0.32*period'

* supply, clock and zero input
VDD    vdd    0  {vdd}
VCLK   clks   0  pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
VINP   inps   0  0.6
VINN   inns   0  0.6

* range 1 for cycles 0 to 4, range 2 from cycle 5
* Range 1 is read in cycle 4 and range 2 in cycle 7, after the source
* legs (about 4 ns) have settled from the operating point.
VRANGE range  0  pwl(0 0 {switch} 0 {switch+50p} {vdd})

* gain codes, trim code 10000
* Each range is read at the gain code that the search of its convert bench
* picks at typ on the extracted core, and the code changes with RANGE.
* Range 1 sits between 011 and 100 at typ, and the search has picked each,
* so it is read at 011, the slower ramp. Range 2 picks 100.
.param code_r1=3
.param code_r2=4
.func bit(code, weight) 'floor(code/weight)-2*floor(code/(2*weight))'
VGAIN2 gain2  0  pwl(0 {vdd*bit(code_r1,4)} {switch} {vdd*bit(code_r1,4)} {switch+50p} {vdd*bit(code_r2,4)})
VGAIN1 gain1  0  pwl(0 {vdd*bit(code_r1,2)} {switch} {vdd*bit(code_r1,2)} {switch+50p} {vdd*bit(code_r2,2)})
VGAIN0 gain0  0  pwl(0 {vdd*bit(code_r1,1)} {switch} {vdd*bit(code_r1,1)} {switch+50p} {vdd*bit(code_r2,1)})
VTRIM4 trim4  0  {vdd}
VTRIM3 trim3  0  0
VTRIM2 trim2  0  0
VTRIM1 trim1  0  0
VTRIM0 trim0  0  0

XBENCH vdd 0 inps inns clks range gain2 gain1 gain0 trim4 trim3 trim2 trim1 trim0 outp outn harness

* Only the half cycle ahead of each read cycle and the cycle itself keep the
* 5 ps step. The rest runs at whatever step the truncation error allows,
* since ngspice reads nostepsizelimit again at every resume; three seeded
* samples moved by under 0.005 ps.
.control
save v(outp) v(outn)
set nostepsizelimit
stop when time = 8.75n
tran 5p 20n
unset nostepsizelimit
stop when time = 12.5n
resume
set nostepsizelimit
stop when time = 16.25n
resume
unset nostepsizelimit
resume
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(outp) v(outn)
rusage all
.endc
.end
