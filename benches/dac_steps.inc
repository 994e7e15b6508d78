* SUPPLY
vsupply vdd 0 {vdd}

* INPUTS AT THE TIA INPUT LEVEL
* Both inputs sit at the amplifier's input common mode, vdd - 0.42 V, and the sources read the
* current that the DAC sinks from each.
vinp inp 0 {vdd - 0.42}
vinn inn 0 {vdd - 0.42}

* CODE
* Bit k of the parameter code drives trimk to vdd or to ground.
.param code=0
vtrim5 trim5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vtrim4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}

.control
set num_threads=1

* ALL 64 CODES
* diff is the current sunk from inp less that sunk from inn, one operating point a code.
setplot const
let diff = vector(64)
let code = 0
while code < 64
  alterparam code = $&code
  reset
  op
  let const.diff[const.code] = i(vinn) - i(vinp)
  destroy $curplot
  let const.code = const.code + 1
end
setplot const

* UNIT
* The full-scale swing over 63 codes. Its magnitude is taken, so that a DAC steered the wrong
* way shows as negative steps rather than as a correct one.
let unit = abs(diff[63] - diff[0])/63
if unit <= 0
  echo "Error: the DAC steers no current"
  quit 1
end

* BIT STEPS
* Each bit alone against code 0, in units of its binary weight.
let worst = 0
let bit = 0
while bit < 6
  let weight = 2^bit
  let error = abs((diff[weight] - diff[0])/(weight*unit) - 1)*100
  if error > worst
    let worst = error
  end
  let bit = bit + 1
end

* CODE STEPS
let steps = diff[1,63] - diff[0,62]
let least = vecmin(steps)/unit

let unit_na = unit*1e9
echo "unit_na = $&unit_na"
echo "step_error_pct = $&worst"
echo "least_step_lsb = $&least"
.endc
