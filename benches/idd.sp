Grunion-RX supply current with the comparator idle
.include spice/grunion_rx.sp

* SUPPLY AND PHOTODIODES
vsupply vdd 0 {vdd}
ipd_p 0 inp 0
ipd_n 0 inn 0
cpd_p inp 0 200f
cpd_n inn 0 200f

* CLOCK STOPPED THROUGH ITS SOURCE RESISTANCE
vclk clk_src 0 0
rclk clk_src clk 50

* CALIBRATION DONE: CODE HELD, COMPARATOR DISABLED
vcmp_en cmp_en 0 0
vswap swap 0 0
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut inp inn outp outn clk cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 grunion_rx

.control
set num_threads=1
save vsupply#branch
tran 100p 400n
meas tran idd_avg avg vsupply#branch from=200n to=400n
let idd_ma = -idd_avg*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
