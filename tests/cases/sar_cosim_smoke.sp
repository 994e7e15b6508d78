SAR calibration logic in d_cosim against a behavioural comparator
.param vdd=1.8
.param step=1m
.param cal_swap=0
.param trip=0
.include benches/sar_cosim.inc

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)

* RESETS AND OFFSETS
* Each reset starts one calibration against the offset set during that reset:
* +10.3 mV, -7.7 mV, then past both ends of the range.
vrst rst_n 0 pwl(0 0 103n 0 103.1n {vdd}
+ 1.5u {vdd} 1.5001u 0 1.603u 0 1.6031u {vdd}
+ 3.0u {vdd} 3.0001u 0 3.103u 0 3.1031u {vdd}
+ 4.5u {vdd} 4.5001u 0 4.603u 0 4.6031u {vdd})
voffset offset 0 pwl(0 10.3m 1.55u 10.3m 1.5501u -7.7m 3.05u -7.7m 3.0501u 45m 4.55u 45m 4.5501u -45m)
vcal_swap cal_swap 0 {cal_swap*vdd}

* LOGIC UNDER TEST
xsar rst_n clk cmp cal_swap trim5 trim4 trim3 trim2 trim1 trim0 cmp_en swap done sar_cal_logic

* BEHAVIOURAL COMPARATOR
* The output offset falls by one step per code above the reset code 32. swap hands
* the comparator the inverted output, and trip is its own offset. The decision is
* taken on the rising edge of clk while cmp_en is high and held until the next one,
* as the latch does.
bx x 0 v = v(offset) - {step}*((32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2)
+ + 2*v(trim1) + v(trim0))/{vdd} - 32)
bseen seen 0 v = (v(swap) > {vdd/2} ? -v(x) : v(x)) - {trip}
.model sign_in adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model gate_and d_and rise_delay=100p fall_delay=100p input_load=1f
.model latch d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p
asign [seen] [x_d] sign_in
agate_in [clk cmp_en] [clk_d cmp_en_d] logic_in
agate [clk_d cmp_en_d] strobe_d gate_and
alatch x_d strobe_d null null cmp_d cmp_n_d latch
acmp [cmp_d] [cmp] logic_out

.control
set num_threads=1
tran 100p 6u 0 100p
set wr_singlescale
set wr_vecnames
wrdata sar_smoke.txt v(rst_n) v(clk) v(cmp) v(cmp_en) v(swap) v(done)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
