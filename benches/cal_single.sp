Grunion-RX offset calibration from the operating point, one search
.include benches/cal_run.inc
vcal_swap cal_swap 0 0
.end
