* Comparator delay bench around a stand-in comparator with known trip points and delays
.include ../../benches/comp_delay.inc

* KNOWN FIGURES
* With swap low cmp rises when inp - inn is above trip_plain, with swap high when it is below
* trip_swapped. The clock reaches the flip-flop clock_plain or clock_swapped after the pin
* crosses half the supply, and cmp takes half its ramp more to cross it.
.param trip_plain=1m trip_swapped=-1.5m
.param clock_plain=1.2n clock_swapped=2n ramp_rise=0.6n ramp_fall=0.2n

.subckt strongarm inp inn clk cmp_en swap cmp vdd vss
bdecide decide vss v = (v(swap) > v(vdd)/2) ? (v(inp) - v(inn) < trip_swapped ? v(vdd) : 0)
+ : (v(inp) - v(inn) > trip_plain ? v(vdd) : 0)
.model level_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model clock_in_plain adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={clock_plain} fall_delay=1p
.model clock_in_swapped adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={clock_swapped} fall_delay=1p
.model sample d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model level_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={ramp_rise} t_fall={ramp_fall}
adecide [decide] [decide_d] level_in
aclock_plain [clk] [clk_plain] clock_in_plain
aclock_swapped [clk] [clk_swapped] clock_in_swapped
aplain decide_d clk_plain NULL NULL q_plain NULL sample
aswapped decide_d clk_swapped NULL NULL q_swapped NULL sample
aout [q_plain q_swapped] [out_plain out_swapped] level_out
bcmp cmp vss v = (v(swap) > v(vdd)/2) ? v(out_swapped) : v(out_plain)
.ends strongarm

xdut inp inn clk cmp_en swap cmp vdd 0 strongarm
.end
