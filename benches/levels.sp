Grunion-RX common-mode levels at the operating point
.include spice/grunion_rx.sp

* SUPPLY AND PHOTODIODES
vsupply vdd 0 {vdd}
ipd_p 0 inp 0
ipd_n 0 inn 0
cpd_p inp 0 200f
cpd_n inn 0 200f

* CLOCK STOPPED, RESET CODE HELD
vclk clk_src 0 0
rclk clk_src clk 50
vcmp_en cmp_en 0 0
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut inp inn outp outn clk cmp_en trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 grunion_rx

* A CMFB amplifier that runs out of output range loses its gain, and the sensed
* common mode then drifts off its reference by tenths of a volt.
.control
set num_threads=1
op
let cm1_error_mv = abs(v(xdut.xlane.xcore.cm1) - v(xdut.xlane.vref1))*1e3
let cm2_error_mv = abs(v(xdut.xlane.xcore.cm2) - v(xdut.xlane.vref2))*1e3
let cmc1_v = v(xdut.cmc1)
let cmc2_v = v(xdut.cmc2)
echo "cm1_error_mv = $&cm1_error_mv"
echo "cm2_error_mv = $&cm2_error_mv"
echo "cmc1_v = $&cmc1_v"
echo "cmc2_v = $&cmc2_v"
.endc
.end
