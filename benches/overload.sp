Grunion-RX input overload: DC sweep to 2 mA and a 2 mA pulse
.include spice/grunion_rx.sp

* SUPPLY AND PINS
* Clock stopped through its source resistance, trim held at the reset code 32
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
* ipd drives inp, and fpd draws the same current out of inn, so one source sets the
* differential input in the DC sweep and in the pulse. 30 ns at 2 mA between 50% points.
ipd 0 pdp dc 0 pwl(0 0 10n 0 10.1n 2m 40n 2m 40.1n 0)
vpd pdp inp 0
fpd inn 0 vpd 1
cpdp inp 0 200f
cpdn inn 0 200f

xdut inp inn outp outn clk cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 grunion_rx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inp inn outp outn vpd#branch

* DC SWEEP
dc ipd 0 2m 10u
wrdata overload_dc.txt v(inp) v(inn) v(outp) v(outn)

* PULSE
tran 10p 130n 0 20p
let iin = vpd#branch
wrdata overload_pulse.txt iin v(inp) v(inn) v(outp) v(outn)
.endc
.end
