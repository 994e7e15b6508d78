* The cells of bench BENCH
* strongarm
.subckt strongarm a b
.ends
