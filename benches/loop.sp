* Grunion-RX loop gains by double injection
.include spice/grunion_rx.sp

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vclk clkd 0 0
rclk clkd clk 50
ven cmp_en 0 0
vswap swap 0 0
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* PHOTODIODES
ipdp 0 inp 0
ipdn inn 0 0
cpdp inp 0 200f
cpdn inn 0 200f

* LANE, LOOPS OPEN AT THE PROBES
xdut inp inn outp outn fbp fbn cmc1 cmg1 cmc2 cmg2 vx vxg clk cmp_en swap
+ trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 grunion_rx_open

* PROBES
* In every loop the driving side is y and the driven side is x: y is outp/outn, cmc1, cmc2 or vx,
* x is fbp/fbn, cmg1, cmg2 or vxg. Each vy source reads i(y) and each vinj source reads i(x), both
* flowing from y to x. Idle probes are zero sources, so the other loops stay closed.
vyp outp jp 0
vinjp jp fbp dc 0 ac 0
iinjp 0 jp dc 0 ac 0
vyn outn jn 0
vinjn jn fbn dc 0 ac 0
iinjn 0 jn dc 0 ac 0
vy1 cmc1 j1 0
vinj1 j1 cmg1 dc 0 ac 0
iinj1 0 j1 dc 0 ac 0
vy2 cmc2 j2 0
vinj2 j2 cmg2 dc 0 ac 0
iinj2 0 j2 dc 0 ac 0
vyb vx jb 0
vinjb jb vxg dc 0 ac 0
iinjb 0 jb dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn fbp fbn cmc1 cmg1 cmc2 cmg2 vx vxg vyp#branch vyn#branch vinjp#branch vinjn#branch vy1#branch vinj1#branch vy2#branch vinj2#branch vyb#branch vinjb#branch

* MAIN LOOP, DIFFERENTIAL
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = -0.5
ac dec 40 100k 20g
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = -0.5
ac dec 40 100k 20g
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
let tv = -(ac1.v(outp) - ac1.v(outn)) / (ac1.v(fbp) - ac1.v(fbn))
let ti = -(ac2.vyp#branch - ac2.vyn#branch) / (ac2.vinjp#branch - ac2.vinjn#branch)
wrdata loop_main.txt tv ti

* CMFB1 LOOP
alter @vinj1[acmag] = 1
ac dec 40 100k 20g
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 40 100k 20g
alter @iinj1[acmag] = 0
let tv = -ac3.v(cmc1) / ac3.v(cmg1)
let ti = -ac4.vy1#branch / ac4.vinj1#branch
wrdata loop_cmfb1.txt tv ti

* CMFB2 LOOP
alter @vinj2[acmag] = 1
ac dec 40 100k 20g
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 40 100k 20g
alter @iinj2[acmag] = 0
let tv = -ac5.v(cmc2) / ac5.v(cmg2)
let ti = -ac6.vy2#branch / ac6.vinj2#branch
wrdata loop_cmfb2.txt tv ti

* VGS/R BIAS LOOP
alter @vinjb[acmag] = 1
ac dec 40 100k 20g
alter @vinjb[acmag] = 0
alter @iinjb[acmag] = 1
ac dec 40 100k 20g
alter @iinjb[acmag] = 0
let tv = -ac7.v(vx) / ac7.v(vxg)
let ti = -ac8.vyb#branch / ac8.vinjb#branch
wrdata loop_bias.txt tv ti
.endc
.end
