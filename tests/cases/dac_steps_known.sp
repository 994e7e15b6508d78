* Trim DAC steps of an ideal stand-in with known bit weights
.include ../../benches/dac_steps.inc

* STAND-IN DAC
* Bit k sinks wk units of 100 nA, from inp while its trim input is high and from inn while low.
.param w0=1 w1=2 w2=4 w3=8 w4=16 w5=32
.subckt trim_dac inp inn trim5 trim4 trim3 trim2 trim1 trim0 ndac vdd vss
b5p inp vss i = {w5}*100n*v(trim5)/v(vdd)
b5n inn vss i = {w5}*100n*(1 - v(trim5)/v(vdd))
b4p inp vss i = {w4}*100n*v(trim4)/v(vdd)
b4n inn vss i = {w4}*100n*(1 - v(trim4)/v(vdd))
b3p inp vss i = {w3}*100n*v(trim3)/v(vdd)
b3n inn vss i = {w3}*100n*(1 - v(trim3)/v(vdd))
b2p inp vss i = {w2}*100n*v(trim2)/v(vdd)
b2n inn vss i = {w2}*100n*(1 - v(trim2)/v(vdd))
b1p inp vss i = {w1}*100n*v(trim1)/v(vdd)
b1n inn vss i = {w1}*100n*(1 - v(trim1)/v(vdd))
b0p inp vss i = {w0}*100n*v(trim0)/v(vdd)
b0n inn vss i = {w0}*100n*(1 - v(trim0)/v(vdd))
rndac ndac vss 1meg
.ends trim_dac

xdut inp inn trim5 trim4 trim3 trim2 trim1 trim0 ndac vdd 0 trim_dac
.end
