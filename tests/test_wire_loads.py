import subprocess
import sys
from pathlib import Path

TOOL = Path(__file__).resolve().parents[1] / "tools" / "wire_loads.py"
sys.path.insert(0, str(TOOL.parent))
from wire_loads import LANE  # noqa: E402

# Every lane net carries 1 fF in each block that reaches it, and the macro adds wire on top.
WIRE = {"inp": 6.0, "ndac": 40.0, "outp": 2.5}


def netlist(name, ports, extra=""):
    lines = [f"* {name}, extracted by Magic", f".subckt {name} {' '.join(ports)}"]
    lines += [f"Cw{k} {port} vss 1e-15" for k, port in enumerate(ports)]
    return "\n".join(lines) + "\n" + extra + f".ends {name}\n"


def write_case(tmp_path, wire=WIRE, drop_macro=None, drop_block=None):
    counts = {}
    for ports in LANE.values():
        for net in ports.values():
            counts[net] = counts.get(net, 0) + 1
    macro = []
    for k, (net, count) in enumerate(sorted(counts.items())):
        if net == drop_macro:
            continue
        name = net if net in ("inp", "inn", "outp", "outn", "cmc1", "cmc2", "vx") else f"xlane_{net}"
        macro.append(f"Cm{k} {name} vss {(count + wire.get(net, 0.0)) * 1e-15}")
    (tmp_path / "macro.spice").write_text("* grunion_rx, extracted by Magic\n" + "\n".join(macro) + "\n")
    args = [str(tmp_path / "macro.spice")]
    for block, ports in LANE.items():
        names = [port for port in ports if port != drop_block]
        (tmp_path / f"{block}.spice").write_text(netlist(block, names))
        args.append(f"{block}={tmp_path / f'{block}.spice'}")
    return args


def call(args):
    return subprocess.run([sys.executable, str(TOOL), *args], capture_output=True, text=True, timeout=60)


def loads(result):
    assert result.returncode == 0, result.stderr
    return {net: float(value) for net, value in (line.split() for line in result.stdout.splitlines())}


def test_known_wire_comes_back(tmp_path):
    found = loads(call(write_case(tmp_path)))
    for net, value in found.items():
        assert abs(value - WIRE.get(net, 0.0)) < 0.01, net


def test_joined_ports_count_once_each(tmp_path):
    # fbp and outp of the core and inp of the comparator all sit on outp: three blocks' worth
    found = loads(call(write_case(tmp_path, wire={})))
    assert abs(found["outp"]) < 0.01
    assert abs(found["cmc1"]) < 0.01


def test_macro_below_its_blocks_is_negative(tmp_path):
    found = loads(call(write_case(tmp_path, wire={"inp": -2.0})))
    assert abs(found["inp"] + 2.0) < 0.01


def test_missing_net_in_macro_fails(tmp_path):
    result = call(write_case(tmp_path, drop_macro="ndac"))
    assert result.returncode != 0 and "ndac" in result.stderr


def test_missing_port_in_block_fails(tmp_path):
    result = call(write_case(tmp_path, drop_block="vref2"))
    assert result.returncode != 0 and "vref2" in result.stderr


def test_missing_file_fails(tmp_path):
    args = write_case(tmp_path)
    (tmp_path / "trim_dac.spice").unlink()
    assert call(args).returncode != 0


def test_garbled_capacitor_fails(tmp_path):
    args = write_case(tmp_path)
    (tmp_path / "macro.spice").write_text("C1 inp vss lots\n")
    assert call(args).returncode != 0


def test_wrong_block_names_fail(tmp_path):
    args = write_case(tmp_path)
    args[1] = args[1].replace("tia_core=", "nocore=")
    assert call(args).returncode != 0
