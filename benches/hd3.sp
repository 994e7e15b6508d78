* Grunion-RX third harmonic at 100 MHz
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

* PHOTODIODES, 40 UA PEAK DIFFERENTIAL
ipdp 0 inp sin(0 40u 100meg)
ipdn inn 0 sin(0 40u 100meg)
cpdp inp 0 200f
cpdn inn 0 200f

xdut inp inn outp outn clk cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 grunion_rx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 10p 200n 0 10p
wrdata hd3_wave.txt v(outp)-v(outn)
.endc
.end
