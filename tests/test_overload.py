import math

import numpy as np
import pytest

from tool_runner import run_tool

DC_HEADER = "i-sweep v(inp) v(inn) v(outp) v(outn)"
PULSE_HEADER = "time iin v(inp) v(inn) v(outp) v(outn)"
FIGURES = ["least_out_mv", "fold_pct", "pin_max_v", "pin_min_v", "dc_pin_max_v", "dc_pin_min_v",
           "recovery_ns"]
END = 40.05e-9   # falling 50% point of the pulse below
OFFSET = -0.5e-3


def run(sweep, pulse):
    return run_tool("overload.py", sweep, pulse)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert list(values) == FIGURES
    return {name: float(value) for name, value in values.items()}


def fails(result):
    return result.returncode != 0 and "_mv" not in result.stdout


def write(path, header, columns):
    np.savetxt(path, np.column_stack(columns), fmt="% .10e", header=header, comments=" ")
    return path


# DC transfer: 3.2 mV/uA up to a 544 mV peak at 170 uA, then straight lines through the knots
def write_sweep(path, knots=((2e-3, 0.35),), scale=1.0, top=2e-3, start=0.0,
                input_high=1.70, input_low=0.75, swap=False):
    current = np.concatenate([[start], np.arange(5e-6, top + 1e-9, 5e-6)])
    xs = [0.0, 170e-6] + [k[0] for k in knots]
    ys = [0.0, 0.544] + [k[1] for k in knots]
    output = scale * np.interp(current, xs, ys)
    share = current / top
    inp = 1.22 + share * (input_high - 1.22)
    inn = 1.22 + share * (input_low - 1.22)
    outp, outn = 1.23 + output / 2, 1.23 - output / 2
    if swap:
        outp, outn = outn, outp
    return write(path, DC_HEADER, [current, inp, inn, outp, outn])


# Pulse run: 2 mA from 10 to 40 ns with 100 ps edges; after it the output decays as
# amplitude * exp(-t/tau) onto OFFSET, with an optional late bump
def write_pulse(path, amplitude=0.4, tau=1e-9, height=2e-3, stop=130e-9, bump=None,
                output_high=1.90, output_low=0.65, pulses=1):
    time = np.arange(0.0, stop + 1e-15, 5e-12)
    knots_t, knots_i = [0.0], [0.0]
    for k in range(pulses):
        t0 = 10e-9 + k * 50e-9
        knots_t += [t0, t0 + 0.1e-9, t0 + 30e-9, t0 + 30.1e-9]
        knots_i += [0.0, height, height, 0.0]
    current = np.interp(time, knots_t + [stop], knots_i + [0.0])
    after = np.clip(time - END, 0.0, None)
    output = np.where(time < END, 0.35, OFFSET + amplitude * np.exp(-after / tau))
    output = np.where(time < 10e-9, OFFSET, output)
    if bump is not None:
        at, size = bump
        output = output + size * np.exp(-((time - at) / 0.5e-9) ** 2)
    inp = 1.22 + 0.1 * np.sin(time / 7e-9)
    inn = 1.22 - 0.1 * np.sin(time / 7e-9)
    outp, outn = 1.23 + output / 2, 1.23 - output / 2
    inp[np.argmin(np.abs(time - 41e-9))] = output_high
    inn[np.argmin(np.abs(time - 42e-9))] = output_low
    return write(path, PULSE_HEADER, [time, current, inp, inn, outp, outn])


def decay_ns(amplitude, tau):
    return tau * math.log(amplitude / 2e-3) * 1e9


def test_known_figures(tmp_path):
    values = figures(run(write_sweep(tmp_path / "dc.txt"), write_pulse(tmp_path / "p.txt")))
    assert values["least_out_mv"] == pytest.approx(32.0, abs=0.01)
    assert values["fold_pct"] == pytest.approx(100 * 0.35 / 0.544, abs=0.01)
    assert values["pin_max_v"] == pytest.approx(1.90, abs=1e-4)
    assert values["pin_min_v"] == pytest.approx(0.65, abs=1e-4)
    assert values["recovery_ns"] == pytest.approx(decay_ns(0.4, 1e-9), abs=0.01)


def test_reversal_sets_the_least(tmp_path):
    sweep = write_sweep(tmp_path / "dc.txt", knots=((595e-6, 0.0), (2e-3, -0.41)))
    values = figures(run(sweep, write_pulse(tmp_path / "p.txt")))
    assert values["least_out_mv"] == pytest.approx(-410.0, abs=0.01)
    assert values["fold_pct"] == pytest.approx(-100 * 0.41 / 0.544, abs=0.01)


def test_fold_worst_near_its_start(tmp_path):
    # a dip at 300 uA that recovers towards 2 mA: the least is early, not at the end
    sweep = write_sweep(tmp_path / "dc.txt", knots=((300e-6, 0.30), (2e-3, 0.42)))
    values = figures(run(sweep, write_pulse(tmp_path / "p.txt")))
    assert values["fold_pct"] == pytest.approx(100 * 0.30 / 0.544, abs=0.01)
    assert values["least_out_mv"] == pytest.approx(32.0, abs=0.01)


def test_fold_counts_from_200_ua(tmp_path):
    # a dip at 180 uA reaches into the fold window only with the 0.30 V it has left at 200 uA
    sweep = write_sweep(tmp_path / "dc.txt", knots=((180e-6, 0.10), (220e-6, 0.50), (2e-3, 0.45)))
    values = figures(run(sweep, write_pulse(tmp_path / "p.txt")))
    assert values["fold_pct"] == pytest.approx(100 * 0.30 / 0.544, abs=0.01)
    assert values["least_out_mv"] == pytest.approx(32.0, abs=0.01)


def test_output_twice_as_large(tmp_path):
    sweep = write_sweep(tmp_path / "dc.txt", knots=((2e-3, -0.2),), scale=2.0)
    values = figures(run(sweep, write_pulse(tmp_path / "p.txt", amplitude=0.8)))
    assert values["least_out_mv"] == pytest.approx(-400.0, abs=0.01)
    assert values["fold_pct"] == pytest.approx(-100 * 0.2 / 0.544, abs=0.01)
    assert values["recovery_ns"] == pytest.approx(decay_ns(0.8, 1e-9), abs=0.01)


def test_slower_recovery_doubles(tmp_path):
    fast = figures(run(write_sweep(tmp_path / "dc.txt"), write_pulse(tmp_path / "a.txt", tau=1e-9)))
    slow = figures(run(write_sweep(tmp_path / "dc.txt"), write_pulse(tmp_path / "b.txt", tau=2e-9)))
    assert slow["recovery_ns"] == pytest.approx(2 * fast["recovery_ns"], abs=0.02)


def test_recovery_below_the_output(tmp_path):
    path = write_pulse(tmp_path / "p.txt", amplitude=-0.3, tau=1.5e-9)
    values = figures(run(write_sweep(tmp_path / "dc.txt"), path))
    assert values["recovery_ns"] == pytest.approx(decay_ns(0.3, 1.5e-9), abs=0.01)


def test_late_bump_sets_the_recovery(tmp_path):
    # a 5 mV bump at 55 ns leaves the band after the main decay has settled
    path = write_pulse(tmp_path / "p.txt", bump=(55e-9, 5e-3))
    values = figures(run(write_sweep(tmp_path / "dc.txt"), path))
    leave = 0.5e-9 * math.sqrt(math.log(5 / 2))
    assert values["recovery_ns"] == pytest.approx((55e-9 + leave - END) * 1e9, abs=0.02)


def test_bump_inside_the_band(tmp_path):
    path = write_pulse(tmp_path / "p.txt", bump=(55e-9, 1.5e-3))
    values = figures(run(write_sweep(tmp_path / "dc.txt"), path))
    assert values["recovery_ns"] == pytest.approx(decay_ns(0.4, 1e-9), abs=0.01)


def test_pins_from_the_sweep(tmp_path):
    sweep = write_sweep(tmp_path / "dc.txt", input_high=1.95, input_low=0.60)
    values = figures(run(sweep, write_pulse(tmp_path / "p.txt")))
    assert values["pin_max_v"] == pytest.approx(1.95, abs=1e-4)
    assert values["pin_min_v"] == pytest.approx(0.60, abs=1e-4)
    assert values["dc_pin_max_v"] == pytest.approx(1.95, abs=1e-4)
    assert values["dc_pin_min_v"] == pytest.approx(0.60, abs=1e-4)


def test_pins_from_the_pulse(tmp_path):
    # The pulse's extremes count in the pins over both runs but not in the sweep's own
    pulse = write_pulse(tmp_path / "p.txt", output_high=2.07, output_low=-0.35)
    values = figures(run(write_sweep(tmp_path / "dc.txt"), pulse))
    assert values["pin_max_v"] == pytest.approx(2.07, abs=1e-4)
    assert values["pin_min_v"] == pytest.approx(-0.35, abs=1e-4)
    assert values["dc_pin_max_v"] == pytest.approx(1.70, abs=1e-4)
    assert values["dc_pin_min_v"] == pytest.approx(0.75, abs=1e-4)


def test_swapped_outputs_fail(tmp_path):
    sweep = write_sweep(tmp_path / "dc.txt", swap=True)
    assert fails(run(sweep, write_pulse(tmp_path / "p.txt")))


def test_swapped_columns_fail(tmp_path):
    path = write_sweep(tmp_path / "dc.txt")
    text = path.read_text().replace("v(outp) v(outn)", "v(outn) v(outp)", 1)
    path.write_text(text)
    assert fails(run(path, write_pulse(tmp_path / "p.txt")))


@pytest.mark.parametrize("top", [1e-3, 1.99e-3])
def test_sweep_short_of_2_ma_fails(tmp_path, top):
    sweep = write_sweep(tmp_path / "dc.txt", top=top)
    assert fails(run(sweep, write_pulse(tmp_path / "p.txt")))


def test_sweep_not_from_zero_fails(tmp_path):
    sweep = write_sweep(tmp_path / "dc.txt", start=2e-6)
    path = tmp_path / "dc.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[2:]) + "\n")
    assert fails(run(sweep, write_pulse(tmp_path / "p.txt")))


@pytest.mark.parametrize("height", [4e-3, 1e-3, -2e-3])
def test_wrong_pulse_fails(tmp_path, height):
    assert fails(run(write_sweep(tmp_path / "dc.txt"), write_pulse(tmp_path / "p.txt", height=height)))


def test_two_pulses_fail(tmp_path):
    path = write_pulse(tmp_path / "p.txt", pulses=2, stop=180e-9)
    assert fails(run(write_sweep(tmp_path / "dc.txt"), path))


def test_short_record_fails(tmp_path):
    path = write_pulse(tmp_path / "p.txt", stop=110e-9)
    assert fails(run(write_sweep(tmp_path / "dc.txt"), path))


def test_missing_files_fail(tmp_path):
    sweep, pulse = write_sweep(tmp_path / "dc.txt"), write_pulse(tmp_path / "p.txt")
    assert fails(run(tmp_path / "none.txt", pulse))
    assert fails(run(sweep, tmp_path / "none.txt"))


@pytest.mark.parametrize("change", ["empty", "text", "column", "header", "backwards"])
@pytest.mark.parametrize("which", ["sweep", "pulse"])
def test_garbled_files_fail(tmp_path, change, which):
    sweep, pulse = write_sweep(tmp_path / "dc.txt"), write_pulse(tmp_path / "p.txt")
    path = sweep if which == "sweep" else pulse
    lines = path.read_text().splitlines()
    if change == "empty":
        lines = []
    elif change == "text":
        lines[200] = lines[200].replace("e", "x", 1)
    elif change == "column":
        lines[200] += " 1.0"
    elif change == "header":
        lines = lines[1:]
    else:
        lines[200], lines[201] = lines[201], lines[200]
    path.write_text("\n".join(lines) + "\n")
    assert fails(run(sweep, pulse))


def test_figures_read_from_the_run_folder(tmp_path):
    write_sweep(tmp_path / "dc.txt")
    write_pulse(tmp_path / "p.txt")
    result = run_tool("overload.py", "dc.txt", "p.txt", signoff_dir=tmp_path)
    assert figures(result)["least_out_mv"] == pytest.approx(32.0, abs=0.01)
