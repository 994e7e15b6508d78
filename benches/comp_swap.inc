* SUPPLY, ENABLE AND SWAP
.param swapped=0
vsupply vdd 0 {vdd}
ven cmp_en 0 {vdd}
vswap swap 0 {swapped*vdd}

* INPUTS FROM THE TIA OUTPUT
* Common mode and source resistance as in the offset bench. With swap high the drive is
* reversed, so the pair sees vdiff with the same sign in both states and both trip points
* are referred to the pair alike.
.param vdiff=0
vdrive_p drive_p 0 {vdd - 0.42 + (1 - 2*swapped)*vdiff/2}
vdrive_n drive_n 0 {vdd - 0.42 - (1 - 2*swapped)*vdiff/2}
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

* Every vector is made here, while the constants plot is current.
let lower = 0
let upper = 0
let trial = 0
let decision = 0
let step = 0
let steps = 0
let ones = 0
let zeros = 0
let wide = 0
let bracketed = 0
let trip = 0
let trip_plain = 0
let state = 0
while state < 2
  alterparam swapped = $&state

  * FIRST BRACKET
  * The plain search covers +-30 mV. The swapped one starts 1.28 mV either side of the plain
  * trip point and falls back to +-30 mV when its decisions were all alike.
  if state = 0
    let const.wide = 1
  else
    let const.wide = 0
  end
  let const.bracketed = 0
  while bracketed = 0
    if wide = 1
      let const.lower = -30e-3
      let const.upper = 30e-3
      let const.steps = 13
    else
      let const.lower = trip_plain - 1.28e-3
      let const.upper = trip_plain + 1.28e-3
      let const.steps = 8
    end

    * BISECTION
    * Each step is a fresh transient of two decisions, sampled in the reset phase after the
    * second, as in the offset bench. The trip point is bracketed only once both decisions
    * have been seen, because the ends of the range are never simulated.
    let const.ones = 0
    let const.zeros = 0
    let const.step = 0
    while step < steps
      let const.trial = (lower + upper)/2
      alterparam vdiff = $&trial
      reset
      tran 10p 48n 0 20p
      let const.decision = v(cmp)[length(v(cmp)) - 1] gt 0.5*v(vdd)[0]
      destroy $curplot
      if decision
        let const.upper = trial
        let const.ones = ones + 1
      else
        let const.lower = trial
        let const.zeros = zeros + 1
      end
      let const.step = step + 1
    end

    if ones > 0
      if zeros > 0
        let const.bracketed = 1
      end
    end
    if bracketed = 0
      if wide = 1
        echo "Error: comparator trip point outside +-30 mV, swap state $&state"
        quit 1
      end
      let const.wide = 1
    end
  end

  let const.trip = (lower + upper)/2
  if state = 0
    let const.trip_plain = trip
  end
  let const.state = state + 1
end

let offset_mv = 1e3*trip_plain
let offset_swap_mv = 1e3*trip
let a_minus_b_mv = offset_mv - offset_swap_mv
let swap_error_mv = abs(a_minus_b_mv)
echo "offset_mv = $&offset_mv"
echo "offset_swap_mv = $&offset_swap_mv"
echo "a_minus_b_mv = $&a_minus_b_mv"
echo "swap_error_mv = $&swap_error_mv"
.endc
