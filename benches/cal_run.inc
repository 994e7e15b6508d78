.include spice/grunion_rx.sp
.include benches/sar_cosim.inc

* CLOCK
* The datasheet's clock range is shown by runs with other periods and duties (--at).
.param clk_period = 20n
.param clk_duty = 0.5
.csparam clk_period = {clk_period}

* SUPPLY UP, RESET RELEASED AFTER THE OPERATING POINT
vsupply vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})

* CLOCK THROUGH ITS SOURCE RESISTANCE
vclk clk_src 0 pulse(0 {vdd} 20n 100p 100p {clk_duty*clk_period - 100p} {clk_period})
rclk clk_src clk 50

* PHOTODIODES DARK
ipd_p 0 inp 0
ipd_n 0 inn 0
cpd_p inp 0 200f
cpd_n inn 0 200f

xdut inp inn outp outn clk cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 grunion_rx
xsar rst_n clk cmp cal_swap trim5 trim4 trim3 trim2 trim1 trim0 cmp_en swap done sar_cal_logic

.control
set num_threads=1
save outp outn cmp_en done trim5 trim4 trim3 trim2 trim1 trim0
* done rises on the 50th falling edge after reset in the swapped search, the 40th in the single one
let t_stop = 20n + 56.5*clk_period
* The clock edges and the comparator's regeneration set the time step. A 200 ps bound gave the
* codes and residuals of a 50 ps bound to 0.1 uV on four seeds at tt, in 45% less time.
tran 200p $&t_stop 0 200p

* UNTRIMMED: RESET CODE, JUST BEFORE THE COMPARATOR IS ENABLED
let vdiff = v(outp) - v(outn)
meas tran t_enable when v(cmp_en)=0.9 rise=1
meas tran untrimmed find vdiff at=t_enable
let offset_untrimmed_mv = abs(untrimmed)*1e3
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"

* RESIDUAL: 100 NS AFTER DONE, CLOCK GATED OFF
meas tran t_done when v(done)=0.9 rise=1
let t_end = t_done + 100n
meas tran residual find vdiff at=t_end
let offset_residual_mv = abs(residual)*1e3
echo "offset_residual_mv = $&offset_residual_mv"

* CODE MARGIN
let code_vec = (v(trim5) gt 0.9)*32 + (v(trim4) gt 0.9)*16 + (v(trim3) gt 0.9)*8 + (v(trim2) gt 0.9)*4 + (v(trim1) gt 0.9)*2 + (v(trim0) gt 0.9)
meas tran code find code_vec at=t_end
let code_margin = min(code, 63 - code)
echo "code = $&code"
echo "code_margin = $&code_margin"
.endc
