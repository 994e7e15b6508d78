* SAR CALIBRATION LOGIC IN ICARUS
.subckt sar_cal_logic rst_n clk cmp cal_swap trim5 trim4 trim3 trim2 trim1 trim0 cmp_en swap done

* The bridge has no hysteresis and turns its band between in_low and in_high into
* an unknown level, which Icarus takes as a second falling edge. One threshold at
* half the supply avoids that.
.model sar_cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* d_cosim otherwise adds 1 ns of output delay
.model sar_cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_cal.vvp"] delay=100p

.model sar_cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p

* first node of each vector is its MSB
ain [rst_n clk cmp cal_swap] [rst_n_d clk_d cmp_d cal_swap_d] sar_cal_in
asar [rst_n_d clk_d cmp_d cal_swap_d]
+ [done_d swap_d cmp_en_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] sar_cal_rtl
aout [done_d swap_d cmp_en_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [done swap cmp_en trim5 trim4 trim3 trim2 trim1 trim0] sar_cal_out

.ends sar_cal_logic
