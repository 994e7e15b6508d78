* StrongARM comparator trip point with a known input offset
.include ../../spice/strongarm.sp
.include ../../benches/bisect_comp.inc

* KNOWN OFFSET
* The comparator's inp sits 5 mV above the bench's inp, so the trip point moves down by 5 mV.
vknown shifted_p inp 5m
xdut shifted_p inn clk cmp_en swap cmp vdd 0 strongarm
.end
