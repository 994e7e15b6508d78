* SUPPLY, ENABLE AND SWAP
.param swapped=0
vsupply vdd 0 {vdd}
ven cmp_en 0 {vdd}
vswap swap 0 {swapped*vdd}

* INPUTS FROM THE TIA OUTPUT
* Common mode and source resistance as in the offset bench. The first decision sees vfirst
* and the second, the one that is timed, sees vdiff. The input steps at 25 ns, while the
* comparator is in reset.
.param vfirst=0 vdiff=0
vdrive_p drive_p 0 pwl(0 {vdd - 0.42 + vfirst/2} 25n {vdd - 0.42 + vfirst/2} 25.1n {vdd - 0.42 + vdiff/2})
vdrive_n drive_n 0 pwl(0 {vdd - 0.42 - vfirst/2} 25n {vdd - 0.42 - vfirst/2} 25.1n {vdd - 0.42 - vdiff/2})
rout_p drive_p inp 420
rout_n drive_n inn 420

* CLOCK THROUGH ITS SOURCE RESISTANCE
* Rising edges cross half the supply at 10 and 30 ns.
vclk clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_src clk 50

* SAR BRIDGE INPUT
cbridge cmp 0 5f

.control
set num_threads=1
save clk cmp vdd

* Every vector is made here, while the constants plot is current. Assigning const.name to a name
* that does not exist yet makes a vector called const.name, which later lines do not find.
let lower = 0
let upper = 0
let step = 0
let trial = 0
let decision = 0
let high = 0
let trip = 0
let trip_mv = 0
let side = 0
let vtest = 0
let vprior = 0
let half = 0
let before = 0
let after = 0
let clock = 0
let delay = 0
let worst = 0
let state = 0
while state < 2
  alterparam swapped = $&state

  * TRIP POINT BY BISECTION
  * As in the offset bench: both decisions of a run see the same input, and cmp is read in
  * the reset phase after the second.
  let const.lower = -30e-3
  let const.upper = 30e-3
  let const.step = 0
  while step < 14
    if step = 0
      let const.trial = upper
    else
      if step = 1
        let const.trial = lower
      else
        let const.trial = (lower + upper)/2
      end
    end
    alterparam vfirst = $&trial
    alterparam vdiff = $&trial
    reset
    tran 10p 48n 0 20p
    let const.decision = v(cmp)[length(v(cmp)) - 1] gt 0.5*v(vdd)[0]
    destroy $curplot
    if step = 0
      let const.high = decision
    end
    if step = 1
      if decision = high
        echo "Error: comparator trip point outside +-30 mV, swap state $&state"
        quit 1
      end
    end
    if step > 1
      if decision = high
        let const.upper = trial
      else
        let const.lower = trial
      end
    end
    let const.step = step + 1
  end
  let const.trip = (lower + upper)/2

  * TIMED DECISIONS
  * 0.2 mV above and below the trip point. The first decision, 10 mV the other way, leaves cmp
  * at the opposite level, so the timed one always moves it.
  let const.side = 0
  while side < 2
    if side = 0
      let const.vtest = trip + 0.2e-3
      let const.vprior = trip - 10e-3
    else
      let const.vtest = trip - 0.2e-3
      let const.vprior = trip + 10e-3
    end
    alterparam vfirst = $&vprior
    alterparam vdiff = $&vtest
    reset
    tran 5p 48n 0 5p
    let const.half = 0.5*v(vdd)[0]
    meas tran t_clock when v(clk)=$&half rise=2
    meas tran level_before find v(cmp) at=29n
    let const.before = level_before gt half
    let const.after = v(cmp)[length(v(cmp)) - 1] gt half
    let const.clock = t_clock
    if before = after
      destroy $curplot
      echo "Error: the timed decision left cmp where the first put it, swap state $&state, input $&vtest V"
      quit 1
    end
    meas tran t_cmp when v(cmp)=$&half cross=1 td=$&clock
    let const.delay = (t_cmp - clock)*1e9
    destroy $curplot
    if state = 0
      if side = 0
        echo "delay_plain_above_ns = $&delay"
      else
        echo "delay_plain_below_ns = $&delay"
      end
    else
      if side = 0
        echo "delay_swapped_above_ns = $&delay"
      else
        echo "delay_swapped_below_ns = $&delay"
      end
    end
    if delay > worst
      let const.worst = delay
    end
    let const.side = side + 1
  end

  let const.trip_mv = 1e3*trip
  if state = 0
    echo "trip_plain_mv = $&trip_mv"
  else
    echo "trip_swapped_mv = $&trip_mv"
  end
  let const.state = state + 1
end

let delay_ns = worst
echo "delay_ns = $&delay_ns"
.endc
