* Grunion-RX input-referred noise
.include spice/grunion_rx.sp

* The sparse solver is forced because KLU gives wrong .noise results.
.option sparse

* SUPPLY AND PINS
* Code 32 stands for the calibrated code: every DAC sink conducts at any code and only its side
* changes, so the DAC noise and the operating point are the same to within a few codes.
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

* DIFFERENTIAL TEST CURRENT
* Into inp and out of inn, so the input-referred noise is per unit of differential current.
iin inn inp dc 0 ac 1

xdut inp inn outp outn clk cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 grunion_rx

* POLY NOISE CHECK
* A lone res_high_po on its own net shows whether the kit's poly resistors make thermal noise
* in this simulator. It is not connected to the lane.
xrcheck check 0 0 sky130_fd_pr__res_high_po_2p85 l=13.83
icheck 0 check dc 1u ac 1

.control
set num_threads=1

* POLY NOISE, AGAINST HALF THE THERMAL FLOOR AT -40 C
noise v(check) icheck dec 20 1meg 250meg 1
let r_check = onoise_total / inoise_total
let floor_na = 1e9 * sqrt(4 * 1.380649e-23 * 233.15 * 249e6 / r_check)
let check_na = 1e9 * inoise_total
print r_check floor_na check_na
let poly_noisy = check_na ge 0.5 * floor_na

* LANE
if poly_noisy
  noise v(outp, outn) iin dec 50 1meg 250meg 1
  let in_rms_na = 1e9 * inoise_total
  print in_rms_na
else
  echo "error: res_high_po shows no thermal noise, so no noise figure is printed"
end
.endc
.end
