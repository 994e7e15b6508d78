* Grunion-RX analog lane
.include tia_core.sp
.include beta_bias.sp
.include trim_dac.sp
.include strongarm.sp

* LANE WITH LOOP-BREAK PORTS
.subckt grunion_rx_open inp inn outp outn fbp fbn cmc1 cmg1 cmc2 cmg2 vx vxg
+ clk cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd vss
xcore inp inn outp outn fbp fbn cmc1 cmg1 cmc2 cmg2 nbias vref1 vref2 vdd vss tia_core
xbias nbias ndac vref1 vref2 vdd vss vx vxg beta_bias
xdac inp inn trim5 trim4 trim3 trim2 trim1 trim0 ndac vdd vss trim_dac
xcmp outp outn clk cmp_en swap cmp vdd vss strongarm

* ESTIMATED WIRE LOAD
cwire_inp inp vss 4f   $ DAC switches to the input pair, about 40 um of metal 2
cwire_inn inn vss 4f
cwire_outp outp vss 4f $ core outputs to the comparator, about 40 um of metal 2
cwire_outn outn vss 4f
.ends grunion_rx_open

* LANE WITH LOOPS CLOSED
.subckt grunion_rx inp inn outp outn clk cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd vss
xlane inp inn outp outn outp outn cmc1 cmc1 cmc2 cmc2 vx vx
+ clk cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd vss grunion_rx_open
.ends grunion_rx
