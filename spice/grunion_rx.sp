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

* TOP-LEVEL WIRE LOAD
* From the extraction of the drawn lane macro less each drawn block's own, by tools/wire_loads.py,
* with coupling to other nets counted as load to vss.
cwire_inp inp vss 6.7f
cwire_inn inn vss 5.9f
cwire_outp outp vss 24.1f
cwire_outn outn vss 22.7f
cwire_cmc1 cmc1 vss 7.3f
cwire_cmc2 cmc2 vss 4.1f
cwire_nbias nbias vss 13.1f
cwire_vref1 vref1 vss 5.4f
cwire_vref2 vref2 vss 16.4f
cwire_ndac ndac vss 11.3f
cwire_vx vx vss 1.4f
cwire_clk clk vss 22.8f
cwire_cmp_en cmp_en vss 22.8f
cwire_swap swap vss 17.4f
cwire_cmp cmp vss 17.4f
cwire_trim5 trim5 vss 8.1f
cwire_trim4 trim4 vss 7.6f
cwire_trim3 trim3 vss 7.5f
cwire_trim2 trim2 vss 7.5f
cwire_trim1 trim1 vss 7.5f
cwire_trim0 trim0 vss 7.6f
.ends grunion_rx_open

* LANE WITH LOOPS CLOSED
.subckt grunion_rx inp inn outp outn clk cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd vss
xlane inp inn outp outn outp outn cmc1 cmc1 cmc2 cmc2 vx vx
+ clk cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd vss grunion_rx_open
.ends grunion_rx
