* lazyslope latest-edge bench: trim 11111, gain code 000, most negative input
* ----------------------------------------------------------------------
* margin.sp   latest output edge against the fall of PH2
* ----------------------------------------------------------------------
.include ../ip/vtc_core.sp
.include ../ip/lazyslope.sp
.include harness.sp

.param vdd=1.2
.param period=2.5n
.param change='-0.32*period'
.param switch='6*period+change'

* supply and clock
VDD    vdd    0  {vdd}
VCLK   clks   0  pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})

* most negative full scale, range 1 in cycles 0 to 5, range 2 from cycle 6
VINP   inps   0  pwl(0 0.35  {switch} 0.35  {switch+50p} 0.475)
VINN   inns   0  pwl(0 0.85  {switch} 0.85  {switch+50p} 0.725)
VRANGE range  0  pwl(0 0     {switch} 0     {switch+50p} {vdd})

* gain code 000 (least current), trim code 11111 (OUTP latest)
VGAIN2 gain2  0  0
VGAIN1 gain1  0  0
VGAIN0 gain0  0  0
VTRIM4 trim4  0  {vdd}
VTRIM3 trim3  0  {vdd}
VTRIM2 trim2  0  {vdd}
VTRIM1 trim1  0  {vdd}
VTRIM0 trim0  0  {vdd}

XBENCH vdd 0 inps inns clks range gain2 gain1 gain0 trim4 trim3 trim2 trim1 trim0 outp outn harness

.control
save v(outp) v(outn) v(xbench.xdut.ph2)
tran 5p 25n
set wr_singlescale
set wr_vecnames
wrdata margin.txt v(outp) v(xbench.xdut.ph2)
.endc
.end
