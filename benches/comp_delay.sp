* StrongARM comparator delay at half an output LSB beyond its trip point
.include ../spice/strongarm.sp
.include comp_delay.inc

xdut inp inn clk cmp_en swap cmp vdd 0 strongarm
.end
