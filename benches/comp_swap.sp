* StrongARM comparator trip points with the input crossbar in both states
.include ../spice/strongarm.sp
.include comp_swap.inc

xdut inp inn clk cmp_en swap cmp vdd 0 strongarm
.end
