* Ideal stand-ins for the lane's cells, with known levels, DAC currents and trip point
* The header sets fake_unit (A), fake_trip and fake_trip_swap (V) and fake_leak (A).

* CORE
* Both inputs and outputs held at known, slightly unequal levels
.subckt tia_core inp inn outp outn fbp fbn cmc1 cmg1 cmc2 cmg2 nbias vref1 vref2 vdd vss
vinp inp vss 1.26
vinn inn vss 1.22
voutp outp vss 1.43
voutn outn vss 1.39
rfbp fbp vss 1meg
rfbn fbn vss 1meg
rcmc1 cmc1 vss 1meg
rcmg1 cmg1 vss 1meg
rcmc2 cmc2 vss 1meg
rcmg2 cmg2 vss 1meg
rnbias nbias vss 1meg
rvref1 vref1 vss 1meg
rvref2 vref2 vss 1meg
.ends tia_core

* BIAS
* ndac at 1 V, so each DAC unit below carries fake_unit
.subckt beta_bias nbias ndac vref1 vref2 vdd vss vx vxg
vndac ndac vss 1
rnbias nbias vss 1meg
rvref1 vref1 vss 1meg
rvref2 vref2 vss 1meg
rvx vx vss 1meg
.ends beta_bias

* TRIM DAC
* Bit k sinks 2^k units from inp when set and from inn when clear; inp also leaks fake_leak.
.subckt trim_dac inp inn trim5 trim4 trim3 trim2 trim1 trim0 ndac vdd vss
b5 inp vss i = 32*{fake_unit}*v(ndac)*v(trim5)/v(vdd)
b5n inn vss i = 32*{fake_unit}*v(ndac)*(1 - v(trim5)/v(vdd))
b4 inp vss i = 16*{fake_unit}*v(ndac)*v(trim4)/v(vdd)
b4n inn vss i = 16*{fake_unit}*v(ndac)*(1 - v(trim4)/v(vdd))
b3 inp vss i = 8*{fake_unit}*v(ndac)*v(trim3)/v(vdd)
b3n inn vss i = 8*{fake_unit}*v(ndac)*(1 - v(trim3)/v(vdd))
b2 inp vss i = 4*{fake_unit}*v(ndac)*v(trim2)/v(vdd)
b2n inn vss i = 4*{fake_unit}*v(ndac)*(1 - v(trim2)/v(vdd))
b1 inp vss i = 2*{fake_unit}*v(ndac)*v(trim1)/v(vdd)
b1n inn vss i = 2*{fake_unit}*v(ndac)*(1 - v(trim1)/v(vdd))
b0 inp vss i = {fake_unit}*v(ndac)*v(trim0)/v(vdd)
b0n inn vss i = {fake_unit}*v(ndac)*(1 - v(trim0)/v(vdd))
ileak inp vss {fake_leak}
.ends trim_dac

* COMPARATOR
* Reads 1 when inp is more than fake_trip above inn, whatever the clock. With swap high the
* inputs cross: it reads 1 when inn is more than fake_trip_swap above inp.
.subckt strongarm inp inn clk cmp_en swap cmp vdd vss
bcmp cmp vss v = (v(swap) > v(vdd)/2) ? ((v(inn) - v(inp) > {fake_trip_swap}) ? v(vdd) : 0)
+ : ((v(inp) - v(inn) > {fake_trip}) ? v(vdd) : 0)
rclk clk vss 1meg
ren cmp_en vss 1meg
rswap swap vss 1meg
.ends strongarm
