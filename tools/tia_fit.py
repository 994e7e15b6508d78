from pathlib import Path

import numpy as np

import lane_blocks
from harmonics import distortion
from wavefile import read_table

ROOT = Path(__file__).resolve().parents[1]
ORDERS = [1, 3, 5, 7, 9]
NGSPICE_SECONDS = 1500

# the model's coefficient file, in its order
KEYS = ["rf", "c_in", "c_mid", "c_out", "c_in_mid", "c_mid_out", "c_comp", "r_zero",
        "s1_gm1", "s1_gm3", "s1_gm5", "s1_gm7", "s1_gm9", "s1_g1", "s1_g3", "s1_g5", "s1_g7", "s1_g9",
        "s2_gm1", "s2_gm3", "s2_gm5", "s2_gm7", "s2_gm9", "s2_g1", "s2_g3", "s2_g5", "s2_g7", "s2_g9",
        "vos", "dac_zero", "dac_bit0", "dac_bit1", "dac_bit2", "dac_bit3", "dac_bit4", "dac_bit5",
        "cmp_offset", "cmp_offset_swap"]

# Fit spans: three times each stage input's peak in the transistors' 100 MHz run, and never more
# than 150 mV at stage 2, whose pair leaves square law beyond that.
SPAN_FACTOR = 3.0
STAGE2_SPAN = 0.15


# DECKS
# ngspice runs and their checks are the block benches' own; a deck here must also leave its
# wrdata files behind.
def run_deck(folder, name, text, outputs):
    for output in outputs:
        (Path(folder) / output).unlink(missing_ok=True)
    log = lane_blocks.simulate(folder, name, text, NGSPICE_SECONDS)
    for output in outputs:
        if not (Path(folder) / output).is_file():
            raise lane_blocks.MeasurementError(f"{name}: ngspice wrote no {output}")
    return log


def instances(path, names, nodes):
    """Instance lines of a schematic, with their nodes renamed through the nodes map."""
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0] in names:
            model_at = next(i for i, word in enumerate(words) if word.startswith("sky130_"))
            renamed = [nodes.get(node, node) for node in words[1:model_at]]
            found[words[0]] = " ".join([words[0], *renamed, *words[model_at:]])
    missing = [name for name in names if name not in found]
    if missing:
        raise lane_blocks.MeasurementError(f"{path} has no {', '.join(missing)}")
    return [found[name] for name in names]


LANE_PINS = """vdd vdd 0 {vdd}
vclk clkd 0 0
rclk clkd clk 50
ven cmp_en 0 0
vsw swap 0 0
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
cpdp inp 0 200f
cpdn inn 0 200f
xdut inp inn outp outn clk cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 grunion_rx"""

MID_P, MID_N = "xdut.xlane.xcore.midp", "xdut.xlane.xcore.midn"
OP_NODES = {
    "nbias": "xdut.xlane.nbias", "cmg1": "xdut.cmc1", "cmg2": "xdut.cmc2",
    "inp": "inp", "inn": "inn", "midp": MID_P, "midn": MID_N, "outp": "outp", "outn": "outn",
}


# LANE: OPERATING POINT AND AC
def lane_ac(folder, header, netlist):
    lines = [lane_blocks.top_wrappers(), LANE_PINS, "ipdp 0 inp dc 0 ac 1", "ipdn inn 0 dc 0 ac 1", ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for name, node in OP_NODES.items():
        lines += [f"let op_{name} = v({node})", f'echo "{name} = $&op_{name}"']
    lines += [f"save inp inn outp outn {MID_P} {MID_N}", "ac dec 40 1meg 3g",
              "let vi = v(inp) - v(inn)", f"let vm = v({MID_P}) - v({MID_N})",
              "let vo = v(outp) - v(outn)",
              "wrdata lane_ac.txt real(vi) imag(vi) real(vm) imag(vm) real(vo) imag(vo)", ".endc"]
    text = lane_blocks.deck_text("* lane operating point and node responses", header, netlist, "\n".join(lines))
    log = run_deck(folder, "lane_ac", text, ["lane_ac.txt"])
    op = lane_blocks.read_values("lane_ac", log, OP_NODES)
    _, data = read_table(Path(folder) / "lane_ac.txt", 7, "frequency")
    response = {
        "frequency": data[:, 0],
        "vi": data[:, 1] + 1j * data[:, 2],
        "vm": data[:, 3] + 1j * data[:, 4],
        "vo": data[:, 5] + 1j * data[:, 6],
    }
    return op, response


# LANE: TRANSISTOR HARMONICS
def lane_harmonics(folder, header, netlist, f0=100e6, amplitude=40e-6):
    lines = [lane_blocks.top_wrappers(), LANE_PINS, f"ipdp 0 inp sin(0 {amplitude} {f0})", f"ipdn inn 0 sin(0 {amplitude} {f0})",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save inp inn outp outn {MID_P} {MID_N}", "tran 10p 200n 0 10p",
              "let vi = v(inp) - v(inn)", f"let vm = v({MID_P}) - v({MID_N})",
              "let vo = v(outp) - v(outn)", "wrdata lane_hd.txt vo vi vm", ".endc"]
    text = lane_blocks.deck_text("* lane harmonics at 100 MHz", header, netlist, "\n".join(lines))
    run_deck(folder, "lane_hd", text, ["lane_hd.txt"])
    _, data = read_table(Path(folder) / "lane_hd.txt", 4, "time")
    time = data[:, 0]
    levels = distortion(time, data[:, 1], f0, 100e-9, 10)
    window = time >= 100e-9
    swing = {name: float(np.max(np.abs(data[window, column] - np.mean(data[window, column]))))
             for name, column in (("vo", 1), ("vi", 2), ("vm", 3))}
    return levels, swing


# STAGES AND PASSIVES
def stage_sweeps(folder, header, op, span=0.3, step=1e-3):
    """Loaded and held DC sweeps of both stages at the lane's bias, and the passives' values."""
    input_cm = (op["inp"] + op["inn"]) / 2
    mid_cm = (op["midp"] + op["midn"]) / 2
    output_cm = (op["outp"] + op["outn"]) / 2
    lines = [f".include {ROOT / 'spice' / 'tia_stage1.sp'}", f".include {ROOT / 'spice' / 'tia_stage2.sp'}",
              "vdd vdd 0 {vdd}", "vss vss 0 0", f"vnb nbias 0 {op['nbias']}",
              f"vcg1 cmg1 0 {op['cmg1']}", f"vcg2 cmg2 0 {op['cmg2']}",
              f"vcm1 cm_in 0 {input_cm}", f"vcm2 cm_mid 0 {mid_cm}",
              "vu1 u1 0 0", "e1p a1p cm_in u1 0 0.5", "e1n a1n cm_in u1 0 -0.5",
              "vu2 u2 0 0", "e2p a2p cm_mid u2 0 0.5", "e2n a2n cm_mid u2 0 -0.5"]

    # stage 1 with its own load and the CMFB1 sense, then with its outputs held
    lines += ["xs1 a1p a1n midp midn cmg1 nbias vdd vss s1tail s1sp tia_stage1"]
    lines += instances("spice/tia_core.sp", ["xrs1p", "xrs1n"], {})
    lines += ["xs1h a1p a1n h1p h1n cmg1 nbias vdd vss h1tail h1sp tia_stage1",
              f"vh1p h1p 0 {mid_cm}", f"vh1n h1n 0 {mid_cm}"]

    # stage 2 with its load and the CMFB2 sense, never Rf, which the model holds once as a branch
    lines += ["xs2 a2p a2n outp outn cmg2 nbias vdd vss s2tail tia_stage2"]
    lines += instances("spice/tia_core.sp", ["xrs2p", "xrs2n"], {})
    lines += ["xs2h a2p a2n h2p h2n cmg2 nbias vdd vss h2tail tia_stage2",
              f"vh2p h2p 0 {output_cm}", f"vh2n h2n 0 {output_cm}"]

    # one side of Rf between the output and input common modes
    lines += instances("spice/tia_core.sp", ["xrfp1", "xrfp2"], {"fbp": "rf_out", "inn": "rf_in"})
    lines += ["vrf_out rf_out 0 {output_cm}".format(output_cm=output_cm), f"vrf_in rf_in 0 {input_cm}"]

    # one side of Cc and Rz, driven from the stage 1 output common mode
    lines += instances("spice/tia_stage2.sp", ["xccp", "xrzp"], {"inp": "cc_in", "outn": "cc_out"})
    lines += [f"vcc_in cc_in 0 dc {mid_cm} ac 1", f"vcc_out cc_out 0 {output_cm}"]

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vu1 {-span} {span} {step}",
              "let i1 = i(vh1p) - i(vh1n)", "let v1 = v(midp) - v(midn)",
              "wrdata stage1_dc.txt v1 i1",
              f"dc vu2 {-span} {span} {step}",
              "let i2 = i(vh2p) - i(vh2n)", "let v2 = v(outp) - v(outn)",
              "wrdata stage2_dc.txt v2 i2",
              f"dc vrf_out {output_cm - 0.005} {output_cm + 0.005} 0.001",
              "let irf = -i(vrf_out)", "wrdata rf_dc.txt irf",
              "ac lin 1 100meg 100meg", "let zcc = -1 / i(vcc_in)",
              "let zcc_real = real(zcc)", "let zcc_imag = imag(zcc)",
              'echo "r_zero = $&zcc_real"', 'echo "z_imag = $&zcc_imag"', ".endc"]
    text = lane_blocks.deck_text("* stage sweeps at the lane's bias", header, None, "\n".join(lines))
    log = run_deck(folder, "stages", text, ["stage1_dc.txt", "stage2_dc.txt", "rf_dc.txt"])

    sweeps = {}
    for stage in (1, 2):
        _, data = read_table(Path(folder) / f"stage{stage}_dc.txt", 3, "v-sweep")
        sweeps[stage] = {"u": data[:, 0], "v": data[:, 1], "i": data[:, 2]}
    _, data = read_table(Path(folder) / "rf_dc.txt", 2, "v-sweep")
    rf = 1.0 / np.polyfit(data[:, 0], data[:, 1], 1)[0]
    values = lane_blocks.read_values("stages", log, ["r_zero", "z_imag"])
    if values["z_imag"] >= 0:
        raise lane_blocks.MeasurementError("the Cc branch does not look capacitive at 100 MHz")
    passives = {"rf": rf, "r_zero": values["r_zero"],
                "c_comp": -1.0 / (2 * np.pi * 100e6 * values["z_imag"])}
    return sweeps, passives


# FITS
def fit_odd(x, y, span):
    """Odd polynomial to the ninth order through the points with |x| <= span."""
    inside = np.abs(x) <= span
    if np.count_nonzero(inside) < 4 * len(ORDERS):
        raise ValueError(f"only {np.count_nonzero(inside)} points within {span:g}")
    scaled = x[inside] / span
    basis = np.stack([scaled ** order for order in ORDERS], axis=1)
    solution, *_ = np.linalg.lstsq(basis, y[inside], rcond=None)
    return [float(c / span ** order) for c, order in zip(solution, ORDERS)]


def odd_value(coefficients, x):
    return sum(c * np.asarray(x) ** order for c, order in zip(coefficients, ORDERS))


def stage_coefficients(sweep, span):
    """Input-related (held current against input) and output-related (held current against
    loaded output) coefficients of one stage, over inputs within span."""
    u, v, i = sweep["u"], sweep["v"], sweep["i"]
    if np.any(np.diff(v) <= 0):
        raise ValueError("the loaded output is not monotonic in the input")
    irn = fit_odd(u, i, span)
    inside = np.abs(u) <= span
    orn = fit_odd(v[inside], i[inside], float(np.max(np.abs(v[inside]))))
    return irn, orn


# NODE CAPACITANCES
CAPACITANCES = ["c_in", "c_mid", "c_out", "c_in_mid", "c_mid_out"]


def linear_response(c, frequencies):
    """Node voltages vi, vm, vo of the model's linear network per unit of current into inp and
    out of inn: the same node equations as the model, with its polynomials cut to first order."""
    grf, gz = 1 / c["rf"], 1 / c["r_zero"]
    conductance = np.array([
        [-grf, 0.0, -grf, 0.0],
        [c["s1_gm1"], -c["s1_g1"] - gz, -gz, gz],
        [-grf, c["s2_gm1"] - gz, -c["s2_g1"] - grf - gz, gz],
        [0.0, gz, gz, -gz]])
    b1, b2 = c["c_in_mid"], c["c_mid_out"]
    capacitance = np.array([
        [c["c_in"] + b1, b1, 0.0, 0.0],
        [b1, c["c_mid"] + b1 + b2, b2, 0.0],
        [0.0, b2, c["c_out"] + b2, 0.0],
        [0.0, 0.0, 0.0, c["c_comp"]]])
    drive = np.array([2.0, 0.0, 0.0, 0.0])
    return np.array([np.linalg.solve(2j * np.pi * f * capacitance - conductance, drive)[:3]
                     for f in frequencies])


def node_capacitances(response, coefficients, low=20e6, high=1e9):
    """Node and bridging capacitances that bring the model's node responses onto the lane's.

    Levenberg-Marquardt on the complex logarithm of vi, vm and vo over the band, from a start
    where each node alone takes the current that the conductances leave over."""
    f = response["frequency"]
    band = (f >= low) & (f <= high)
    if np.count_nonzero(band) < 10:
        raise ValueError("too few AC points in the fitting band")
    lane = np.stack([response[name][band] for name in ("vi", "vm", "vo")], axis=1)
    trial = dict(coefficients)

    def residual(values):
        trial.update(zip(CAPACITANCES, values))
        ratio = np.log(linear_response(trial, f[band]) / lane)
        return np.concatenate([ratio.real.ravel(), ratio.imag.ravel()])

    values = np.array([250e-15, 200e-15, 150e-15, 5e-15, 20e-15])
    damping = 1e-3
    error = residual(values)
    for _ in range(100):
        jacobian = np.empty((error.size, values.size))
        for k in range(values.size):
            nudge = np.zeros_like(values)
            nudge[k] = 1e-3 * max(abs(values[k]), 1e-15)
            jacobian[:, k] = (residual(values + nudge) - error) / nudge[k]
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error)
        trial_error = residual(values + step)
        if np.sum(trial_error ** 2) < np.sum(error ** 2):
            values, error = values + step, trial_error
            damping /= 3
            if np.max(np.abs(step) / np.maximum(np.abs(values), 1e-16)) < 1e-6:
                break
        else:
            damping *= 4
    fitted = dict(zip(CAPACITANCES, (float(v) for v in values)))
    for name, value in fitted.items():
        if value < 0 or (name in ("c_in", "c_mid", "c_out") and value == 0):
            raise ValueError(f"{name} comes out at {value:.3g} F")
    fitted["fit_rms"] = float(np.sqrt(np.mean(error ** 2)))
    return fitted


def dc_transfer(c):
    """Small-signal DC output per unit of input current into the input node, and per volt of
    offset at the stage 1 input, from the linear terms."""
    grf = 1 / c["rf"]
    matrix = np.array([[-grf, 0.0, -grf],
                       [c["s1_gm1"], -c["s1_g1"], 0.0],
                       [-grf, c["s2_gm1"], -c["s2_g1"] - grf]])
    per_current = np.linalg.solve(matrix, [-1.0, 0.0, 0.0])[2]
    per_offset = np.linalg.solve(matrix, [0.0, -c["s1_gm1"], 0.0])[2]
    return per_current, per_offset


# WHOLE EXTRACTION
def extract(folder, header, netlist):
    """Every coefficient of the model at the corner of the sign-off header, with what was
    simulated on the way: the lane's operating point, AC node responses, its harmonics and node
    swings at 100 MHz, the fit spans, the pole fit's residual and the block benches' values.

    The extracted core is flat, so the DC coefficients come from sweeps of the stage schematics
    at the extracted lane's bias, and the poles and the reference harmonics from the extracted
    lane itself."""
    op, response = lane_ac(folder, header, netlist)
    reference, swing = lane_harmonics(folder, header, netlist)
    sweeps, passives = stage_sweeps(folder, header, op)
    levels = {"input_cm": (op["inp"] + op["inn"]) / 2, "output_cm": (op["outp"] + op["outn"]) / 2}
    blocks = lane_blocks.measure(folder, header, netlist, levels=levels)

    spans = {1: SPAN_FACTOR * swing["vi"], 2: min(SPAN_FACTOR * swing["vm"], STAGE2_SPAN)}
    values = dict(passives)
    for stage in (1, 2):
        irn, orn = stage_coefficients(sweeps[stage], spans[stage])
        for order, gm, g in zip(ORDERS, irn, orn):
            values[f"s{stage}_gm{order}"] = gm
            values[f"s{stage}_g{order}"] = g
    capacitances = node_capacitances(response, values)
    fit_rms = capacitances.pop("fit_rms")
    values.update(capacitances)
    for key in [*lane_blocks.DAC_KEYS, "cmp_offset", "cmp_offset_swap"]:
        values[key] = blocks[key]

    # The lane's output at the reset code, less what the DAC's imbalance explains, is the
    # untrimmed offset referred to the stage 1 input.
    per_current, per_offset = dc_transfer(values)
    lane_offset = op["outp"] - op["outn"]
    values["vos"] = (lane_offset - per_current * (values["dac_zero"] + values["dac_bit5"])) / per_offset

    return {"values": values, "op": op, "response": response, "reference": reference,
            "swing": swing, "spans": spans, "fit_rms": fit_rms, "blocks": blocks}


def write_coefficients(path, values, note, keys=KEYS):
    lines = [f"# {line}" for line in note.splitlines()]
    for key in keys:
        lines.append(f"{key} {values[key]:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")
