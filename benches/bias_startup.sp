* Grunion-RX bias alone on a slow supply ramp
.include ../spice/beta_bias.sp

* SUPPLY
* The ramp is a hundred times slower than the lane's, so that the start-up kick has to work
* while every node follows the supply quasi-statically.
vdd vdd 0 pwl(0 0 1m {vdd})

* LOOP CLOSED AS IN THE LANE
xdut nbias ndac vref1 vref2 vdd 0 vx vx beta_bias

* TAIL UNIT COPY AND THE CORE'S OTHER TAIL GATES
* Drains are held at 0.55 V, where the core's tail nodes sit at tt. The copy's current is read in
* the source that holds its drain, and the other 98 units stand for the gates of both stage tails
* and both CMFB tails.
vcopy copy 0 0.55
xcopy copy nbias 0 0 sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
vtails tails 0 0.55
xtails tails nbias 0 0 sky130_fd_pr__nfet_01v8 w=470.4 nf=98 l=1 ad=68.21 as=69.6 pd=498.8 ps=509 ; 39 + 57 tail units and two CMFB tails

* DAC UNIT COPY AND THE OTHER SINK GATES
vdcopy dcopy 0 0.55
xdcopy dcopy ndac 0 0 sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
vsinks sinks 0 0.55
xsinks sinks ndac 0 0 sky130_fd_pr__nfet_01v8 w=31 nf=62 l=8 ad=4.495 as=4.64 pd=48.98 ps=50.56 ; 63 sinks less the copy

.control
set num_threads=1
save vcopy#branch vdcopy#branch vref1 vref2
tran 100n 1.2m 0 20n uic

* Settled 200 us after the ramp, least over the last 100 us
let bias = -vcopy#branch * 1e6
let dac = -vdcopy#branch * 1e9
meas tran bias_end find bias at=1.2m
meas tran bias_least min bias from=1.1m to=1.2m
meas tran dac_end find dac at=1.2m
meas tran vref1_end find v(vref1) at=1.2m
meas tran vref2_end find v(vref2) at=1.2m
echo "bias_ua = $&bias_end"
echo "bias_min_ua = $&bias_least"
echo "dac_unit_na = $&dac_end"
echo "vref1_v = $&vref1_end"
echo "vref2_v = $&vref2_end"
.endc
.end
