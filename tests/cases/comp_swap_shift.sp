* StrongARM comparator in both crossbar states with a known offset ahead of the crossbar
.include ../../spice/strongarm.sp
.include ../../benches/comp_swap.inc

* KNOWN OFFSET
* The comparator's inp sits 0.25 mV above the bench's inp. With swap low that lowers a by
* 0.25 mV, and with swap high and the drive reversed it raises b by as much, so a - b falls by
* 0.5 mV, as it would for a crossbar that favours one state.
vknown shifted_p inp 0.25m
xdut shifted_p inn clk cmp_en swap cmp vdd 0 strongarm
.end
