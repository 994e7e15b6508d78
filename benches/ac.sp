* Grunion-RX differential transimpedance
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
ipdp 0 inp dc 0 ac 1
ipdn inn 0 dc 0 ac 1
cpdp inp 0 200f
cpdn inn 0 200f

xdut inp inn outp outn clk cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 grunion_rx

.control
set num_threads=1
save outp outn
ac dec 50 1meg 10g
let zt_db = db(v(outp) - v(outn))
meas ac zt_10meg find zt_db at=10meg
let edge_db = zt_10meg - 3
meas ac f3db_hz when zt_db = edge_db fall=1
let zt_10meg_dbohm = zt_10meg
let bw_mhz = f3db_hz / 1e6
print zt_10meg_dbohm bw_mhz
wrdata ac_zt.txt zt_db
.endc
.end
