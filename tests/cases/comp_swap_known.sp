* Crossbar swap bench around a stand-in comparator with known trip points
.include ../../benches/comp_swap.inc

* KNOWN TRIP POINTS
* With swap low cmp is high when inp - inn is above trip_plain. With swap high the pins reach
* the other sides of the pair, so cmp is high when inn - inp is above trip_swapped.
.param trip_plain=0.4m trip_swapped=-0.2m

.subckt strongarm inp inn clk cmp_en swap cmp vdd vss
bdecide cmp vss v = (v(swap) > v(vdd)/2) ? (v(inn) - v(inp) > trip_swapped ? v(vdd) : 0)
+ : (v(inp) - v(inn) > trip_plain ? v(vdd) : 0)
.ends strongarm

xdut inp inn clk cmp_en swap cmp vdd 0 strongarm
.end
