import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "grunion_rx.sp"
BITS = 6
DAC_KEYS = ["dac_zero"] + [f"dac_bit{bit}" for bit in range(BITS)]
TIMEOUT = 600  # s, one ngspice run

# Comparator bisection, as the comp bench does it
SEARCH_SPAN = 30e-3   # V, each side of zero
SEARCH_STEPS = 14     # 3.7 uV at the end
SOURCE_OHMS = 420     # TIA output resistance seen by the kickback

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
TROUBLE = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small|not available|no such vector",
                     re.I | re.M)


class MeasurementError(Exception):
    pass


def deck_text(title, header, netlist, body):
    includes = [f".include {header}"] + ([f".include {netlist}"] if netlist is not None else [])
    return "\n".join([title, *includes, body.strip(), ".end", ""])


def check_log(name, returncode, text):
    if returncode != 0:
        raise MeasurementError(f"{name}: ngspice exit code {returncode}")
    trouble = TROUBLE.search(text)
    if trouble:
        line = text[text.rfind("\n", 0, trouble.start()) + 1:].splitlines()[0]
        raise MeasurementError(f"{name}: ngspice reported: {line.strip()}")


def read_values(name, text, keys):
    """Each key printed exactly once as 'key = number', finite."""
    found = {}
    for key, value in FIGURE.findall(text):
        if key in keys:
            found.setdefault(key, []).append(value)
    values = {}
    for key in keys:
        printed = found.get(key, [])
        if len(printed) != 1:
            raise MeasurementError(f"{name}: {key} printed {len(printed)} times")
        try:
            values[key] = float(printed[0])
        except ValueError:
            raise MeasurementError(f"{name}: {key} is not a number: {printed[0]}") from None
        if not math.isfinite(values[key]):
            raise MeasurementError(f"{name}: {key} is not finite")
    return values


def simulate(run_dir, name, text, timeout=TIMEOUT):
    """Run one deck in the run folder and return its log, which must show no trouble."""
    run_dir = Path(run_dir)
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}: ngspice ran past {timeout} s") from None
    except OSError as error:
        raise MeasurementError(f"{name}: {error}") from None
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    check_log(name, result.returncode, log)
    return log


def run_deck(run_dir, name, text, keys):
    return read_values(name, simulate(run_dir, name, text), keys)


def top_wrappers(path=TOP):
    # The netlist from sign-off already holds every cell, so the top's own includes go.
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lstrip().lower().startswith(".include"))


# LANE OPERATING POINT
LANE_BENCH = """
vsupply vdd 0 {vdd}
vclk clk 0 0
vcmp_en cmp_en 0 0
vswap swap 0 0
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xlane inp inn outp outn clk cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 grunion_rx

.control
set num_threads=1
op
let input_cm = (v(inp) + v(inn))/2
let output_cm = (v(outp) + v(outn))/2
print input_cm output_cm
.endc
"""


def lane_levels(run_dir, header, netlist, top=TOP):
    """Input and output common mode of the closed lane at the reset code, V."""
    body = top_wrappers(top) + "\n" + LANE_BENCH
    text = deck_text("* Lane common modes at the reset code", header, netlist, body)
    return run_deck(run_dir, "lane_levels", text, ["input_cm", "output_cm"])


# TRIM DAC
DAC_BENCH = """
vsupply vdd 0 {{vdd}}
xbias nbias ndac vref1 vref2 vdd 0 vx vx beta_bias
xdac inp inn trim5 trim4 trim3 trim2 trim1 trim0 ndac vdd 0 trim_dac

* AMPLIFIER INPUTS HELD AT THE LANE'S COMMON MODE
vinp inp 0 {input_cm:.6f}
vinn inn 0 {input_cm:.6f}

{trims}

.control
set num_threads=1
op
let supply = v(vdd)
set supply_level = $&supply
let code0_inp = i(vinp)
let code0_inn = i(vinn)
print code0_inp code0_inn
{steps}
.endc
"""

DAC_STEP = """alter vtrim{bit} dc = $supply_level
op
let code{code}_inp = i(vinp)
let code{code}_inn = i(vinn)
print code{code}_inp code{code}_inn
alter vtrim{bit} dc = 0"""


def dac_codes():
    return [0] + [1 << bit for bit in range(BITS)]


def dac_currents(run_dir, header, netlist, input_cm):
    """Current into inp and into inn at code 0 and at each bit alone, A.

    A source that holds an input takes in exactly what the DAC would push into
    the amplifier there, so i(vinp) is the current into inp."""
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 0" for bit in reversed(range(BITS)))
    steps = "\n".join(DAC_STEP.format(bit=bit, code=1 << bit) for bit in range(BITS))
    body = DAC_BENCH.format(input_cm=input_cm, trims=trims, steps=steps)
    text = deck_text("* Trim DAC currents at the lane's input common mode", header, netlist, body)
    keys = [f"code{code}_{side}" for code in dac_codes() for side in ("inp", "inn")]
    values = run_deck(run_dir, "dac_currents", text, keys)
    return {code: (values[f"code{code}_inp"], values[f"code{code}_inn"]) for code in dac_codes()}


def dac_steps(currents):
    """dac_zero and each bit's change of the differential current into the input, A."""
    missing = [code for code in dac_codes() if code not in currents]
    if missing:
        raise MeasurementError(f"DAC currents missing at codes {missing}")
    differential = {code: into_p - into_n for code, (into_p, into_n) in currents.items()}
    steps = {"dac_zero": differential[0]}
    for bit in range(BITS):
        steps[f"dac_bit{bit}"] = differential[1 << bit] - differential[0]
    return steps


# COMPARATOR TRIP POINT
COMP_BENCH = """
vsupply vdd 0 {{vdd}}
ven cmp_en 0 {{vdd}}

* INPUTS FROM THE TIA OUTPUT, AT ITS COMMON MODE
.param vdiff=0
vdrive_p drive_p 0 {{{output_cm:.6f} + vdiff/2}}
vdrive_n drive_n 0 {{{output_cm:.6f} - vdiff/2}}
rout_p drive_p inp {ohms}
rout_n drive_n inn {ohms}

vclk clk_src 0 pulse(0 {{vdd}} 9.95n 100p 100p 9.9n 20n)
rclk clk_src clk 50
cbridge cmp 0 5f
vswap swap 0 {swap_level}
xcmp inp inn clk cmp_en swap cmp vdd 0 strongarm

.control
set num_threads=1
save cmp vdd
let lower = -{span}
let upper = {span}
let trial = 0
let above = 0
let step = 0

* ENDS OF THE RANGE
* above is 1 when the decision says the input lies above the trip point: cmp high with
* swap low, cmp low with swap high.
let const.trial = upper
alterparam vdiff = $&trial
reset
tran 10p 48n 0 20p
let const.above = (v(cmp)[length(v(cmp)) - 1] gt 0.5*v(vdd)[0]) eq {high_reads_above}
destroy $curplot
if above = 0
  echo "Error: comparator reads below at the top of its search range"
  quit 1
end
let const.trial = lower
alterparam vdiff = $&trial
reset
tran 10p 48n 0 20p
let const.above = (v(cmp)[length(v(cmp)) - 1] gt 0.5*v(vdd)[0]) eq {high_reads_above}
destroy $curplot
if above = 1
  echo "Error: comparator reads above at the bottom of its search range"
  quit 1
end

* BISECTION
* Two decisions a run, the second read back from the SR latch in the reset phase.
let const.step = 0
while step < {steps}
  let const.trial = (lower + upper)/2
  alterparam vdiff = $&trial
  reset
  tran 10p 48n 0 20p
  let const.above = (v(cmp)[length(v(cmp)) - 1] gt 0.5*v(vdd)[0]) eq {high_reads_above}
  destroy $curplot
  if above
    let const.upper = trial
  else
    let const.lower = trial
  end
  let const.step = step + 1
end

let {key} = (lower + upper)/2
let search_steps = step
print {key} search_steps
.endc
"""


def comparator_offset(run_dir, header, netlist, output_cm, swap=False):
    """Trip point of the comparator on v(outp) - v(outn) at the given common mode, V: with
    swap high, where its decision on the crossed inputs flips (cmp_offset_swap)."""
    key = "cmp_offset_swap" if swap else "cmp_offset"
    body = COMP_BENCH.format(output_cm=output_cm, ohms=SOURCE_OHMS, span=SEARCH_SPAN,
                             steps=SEARCH_STEPS, key=key, swap_level="{vdd}" if swap else "0",
                             high_reads_above=0 if swap else 1)
    title = "* Comparator trip point at the lane's output common mode" + (", inputs swapped" if swap else "")
    name = "comp_offset_swap" if swap else "comp_offset"
    values = run_deck(run_dir, name, deck_text(title, header, netlist, body), [key, "search_steps"])
    if values.pop("search_steps") != SEARCH_STEPS:
        raise MeasurementError(f"{name}: the bisection did not run all its steps")
    return values


# ALL BLOCKS
def measure(run_dir, header, netlist, top=TOP, levels=None):
    """Lane levels, DAC currents and both comparator trip points through the transistors. A
    caller that has already found the lane's input and output common modes passes them as
    levels."""
    if levels is None:
        levels = lane_levels(run_dir, header, netlist, top)
    values = dict(levels)
    values.update(dac_steps(dac_currents(run_dir, header, netlist, levels["input_cm"])))
    for swap in (False, True):
        values.update(comparator_offset(run_dir, header, netlist, levels["output_cm"], swap))
    return values


def signoff_paths(environ=os.environ):
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise MeasurementError(f"not set: {', '.join(missing)}")
    return [Path(environ[name]) for name in names]


def main(argv):
    try:
        run_dir, header, netlist = signoff_paths()
        values = measure(run_dir, header, netlist)
    except MeasurementError as error:
        print(f"lane_blocks: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.9e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
