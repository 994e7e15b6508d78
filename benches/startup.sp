* Grunion-RX bias start-up on a slow supply ramp
.include spice/grunion_rx.sp

* SUPPLY AND PINS
vdd vdd 0 pwl(0 0 10u {vdd})
vclk clkd 0 0
rclk clkd clk 50
ven cmp_en 0 0
vswap swap 0 0
vt5 trim5 0 pwl(0 0 10u {vdd})
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* PHOTODIODES
ipdp 0 inp 0
ipdn inn 0 0
cpdp inp 0 200f
cpdn inn 0 200f

xdut inp inn outp outn clk cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 grunion_rx

* BIAS READ-OUT
* A diode-connected copy of the nbias unit, driven from a buffered nbias so that it loads nothing,
* carries the unit's current whatever the extracted bias calls its devices.
erep_gate rep_gate 0 xdut.xlane.nbias 0 1
vrep rep_gate rep_drain 0
xrep rep_drain rep_gate 0 0 sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18

* The bias current is read in the copy of the nbias unit diode, whose nominal current is 20 uA at tt.
* Started means above 10 uA, half of that, 2 us after the ramp ends.
.control
set num_threads=1
save i(vrep)
tran 10n 12u uic
let bias = i(vrep)
meas tran bias_end find bias at=12u
let started = bias_end gt 10u
print started
.endc
.end
