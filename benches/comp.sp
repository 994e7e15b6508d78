* StrongARM comparator offset by bisection
.include ../spice/strongarm.sp
.include bisect_comp.inc

xdut inp inn clk cmp_en swap cmp vdd 0 strongarm
.end
