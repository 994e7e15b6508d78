Grunion-RX offset calibration from the operating point, two searches with the comparator inputs swapped
.include benches/cal_run.inc
vcal_swap cal_swap 0 {vdd}
.end
