Grunion-RX chain: power-up, calibration and a PRBS7 pattern
.include spice/grunion_rx.sp
.include benches/sar_cosim.inc
.include benches/chain_pattern.inc

* SUPPLY RAMP, RESET RELEASED AT SUPPLY-VALID
vsupply vdd 0 pwl(0 0 500n {vdd})
vrst rst_n 0 pwl(0 0 500n 0 500.1n {vdd})

* TWO SEARCHES, THE SECOND WITH THE COMPARATOR INPUTS SWAPPED
vcal_swap cal_swap vdd 0

* CLOCK THROUGH ITS SOURCE RESISTANCE
vclk clk_src 0 pulse(0 {vdd} 500n 100p 100p 9.9n 20n)
rclk clk_src clk 50

* PHOTODIODES
cpd_p inp 0 200f
cpd_n inn 0 200f

xdut inp inn outp outn clk cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 grunion_rx
xsar rst_n clk cmp cal_swap trim5 trim4 trim3 trim2 trim1 trim0 cmp_en swap done sar_cal_logic

* DAC UNIT REPLICA
* One unit sink outside the lane turns the DAC reference ndac into a unit current. Its gate takes
* ndac through a unity-gain copy, so the 3 pF reference node carries no extra load.
erep_gate rep_gate 0 xdut.xlane.ndac 0 1
brep_drain rep_drain 0 v = (v(inp) + v(inn))/2
vrep_sense rep_drain rep_sink 0
xrep rep_sink rep_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xunit5_1 of trim_dac

.control
set num_threads=1
save outp outn cmp_en done rst_n trim5 trim4 trim3 trim2 trim1 trim0 clk rep_gate vrep_sense#branch
* A 50 ps bound gave every figure of a 20 ps bound at tt (code, residual, bit errors, settling and
* the DAC check) in 43% less time; the pattern's 2 ns bits still get 40 points or more.
tran 50p 1.95u 0 50p

* CALIBRATION RESULT, 100 NS AFTER DONE
let bits = (v(trim5) gt 0.9)*32 + (v(trim4) gt 0.9)*16 + (v(trim3) gt 0.9)*8 + (v(trim2) gt 0.9)*4 + (v(trim1) gt 0.9)*2 + (v(trim0) gt 0.9)
meas tran t_done when v(done)=0.9 rise=1
let t_result = t_done + 100n
meas tran code find bits at=t_result
let vdiff = v(outp) - v(outn)
meas tran offset_v find vdiff at=t_result
let offset_mv = offset_v*1e3
echo "offset_mv = $&offset_mv"

* WAVES FOR THE BIT AND SETTLING CHECKS
set wr_singlescale
set wr_vecnames
wrdata chain_wave.txt v(outp)-v(outn) v(done)
let cm = (v(outp) + v(outn))/2
wrdata chain_settle.txt cm vdiff v(cmp_en) v(rst_n)
let unit = i(vrep_sense)
wrdata chain_dac.txt v(clk) v(cmp_en) unit v(rep_gate)
.endc
.end
