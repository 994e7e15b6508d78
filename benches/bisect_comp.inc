* SUPPLY AND ENABLE
vsupply vdd 0 {vdd}
ven cmp_en 0 {vdd}
vswap swap 0 0

* INPUTS FROM THE TIA OUTPUT
* The common mode is vdd - 0.42 V, the stage 2 output level at tt (vdd less its 0.42 V load drop).
* 420 Ohm is the stage 2 load in parallel with Rf, the TIA output resistance once its loop gain has
* fallen off at the frequencies of the kickback. The Miller capacitor lowers it further, so the
* value errs towards more kickback.
.param vdiff=0
vdrive_p drive_p 0 {vdd - 0.42 + vdiff/2}
vdrive_n drive_n 0 {vdd - 0.42 - vdiff/2}
rout_p drive_p inp 420
rout_n drive_n inn 420

* CLOCK THROUGH ITS SOURCE RESISTANCE
vclk clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_src clk 50

* SAR BRIDGE INPUT
cbridge cmp 0 5f

.control
set num_threads=1
save cmp vdd

* BISECTION STATE
let lower = -30e-3
let upper = 30e-3
let trial = 0
let decision = 0
let wanted = 1
let step = 0

* ENDS OF THE RANGE
* The upper end must give cmp = 1 and the lower end cmp = 0, otherwise the trip point is not bracketed.
while step < 2
  if step = 0
    let const.trial = upper
    let const.wanted = 1
  else
    let const.trial = lower
    let const.wanted = 0
  end
  alterparam vdiff = $&trial
  reset
  tran 10p 48n 0 20p
  let const.decision = v(cmp)[length(v(cmp)) - 1] gt 0.5*v(vdd)[0]
  destroy $curplot
  if decision <> wanted
    echo "Error: comparator trip point outside +-30 mV, decision $&decision at $&trial V"
    quit 1
  end
  let const.step = step + 1
end

* BISECTION
* Each step is a fresh transient of two decisions, sampled in the reset phase after the second,
* so the SR latch must hold the result. The mismatch draw is kept across reset.
let const.step = 0
while step < 14
  let const.trial = (lower + upper)/2
  alterparam vdiff = $&trial
  reset
  tran 10p 48n 0 20p
  let const.decision = v(cmp)[length(v(cmp)) - 1] gt 0.5*v(vdd)[0]
  destroy $curplot
  if decision
    let const.upper = trial
  else
    let const.lower = trial
  end
  let const.step = step + 1
end

let offset_mv = 1e3*(lower + upper)/2
echo "offset_mv = $&offset_mv"
.endc
