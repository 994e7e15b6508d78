import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parents[1] / "tools" / "merge_fingers.py"

HEAD = "* tia_core, extracted by Magic\n.subckt core a b c vss\n"
TAIL = "Cw0 a b 1.5e-16\n.ends core\n"
LEFT = "X0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.8 ps=6 w=3 l=0.18\n"
RIGHT = "X1 s g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.4 ps=3 w=3 l=0.18\n"


def call(source, target):
    return subprocess.run([sys.executable, str(TOOL), str(source), str(target)],
                          capture_output=True, text=True, timeout=60)


def run(tmp_path, body):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(HEAD + body + TAIL)
    return call(source, target), target


def devices(result, target):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in target.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[tuple(words[1:6])] = dict(word.split("=") for word in words[6:])
    return found


def test_fingers_either_way_round_merge(tmp_path):
    found = devices(*run(tmp_path, LEFT + RIGHT))
    assert list(found) == [("a", "g", "s", "vss", "sky130_fd_pr__nfet_01v8")]
    device = {key: float(value) for key, value in found[("a", "g", "s", "vss", "sky130_fd_pr__nfet_01v8")].items()}
    # X1's source side (0.4, 3) is on net a, so it adds to the drain of the merged device
    assert device == pytest.approx({"l": 0.18, "nf": 2, "w": 6, "ad": 0.8, "as": 1.0, "pd": 6, "ps": 7})


def test_order_does_not_matter(tmp_path):
    first = devices(*run(tmp_path, LEFT + RIGHT))
    second = devices(*run(tmp_path, RIGHT + LEFT))
    assert list(first.values()) == list(second.values())


@pytest.mark.parametrize("other", [
    "X2 a h s vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.8 ps=6 w=3 l=0.18\n",
    "X2 a g s vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.8 ps=6 w=3 l=0.25\n",
    "X2 a g s vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.8 ps=6 w=5 l=0.18\n",
    "X2 a g s vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3 as=0.8 ps=6 w=3 l=0.18\n",
])
def test_unlike_devices_stay_apart(tmp_path, other):
    result, target = run(tmp_path, LEFT + other)
    assert result.returncode == 0, result.stderr
    assert sum(line.startswith("X") for line in target.read_text().splitlines()) == 2


def test_fingered_device_adds_its_fingers(tmp_path):
    body = LEFT + "X2 a g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=2 ps=9 w=12 l=0.18 nf=4\n"
    (device,) = devices(*run(tmp_path, body)).values()
    assert (float(device["nf"]), float(device["w"])) == (5, 15)


def test_other_elements_pass_unchanged(tmp_path):
    resistor = "X3 a b vss sky130_fd_pr__res_high_po_2p85 l=6.4\n"
    result, target = run(tmp_path, resistor + LEFT)
    assert result.returncode == 0
    text = target.read_text()
    assert resistor.strip() in text and "Cw0 a b 1.5e-16" in text and text.rstrip().endswith(".ends core")


@pytest.mark.parametrize("body", [
    "X2 a g s vss sky130_fd_pr__nfet_01v8 ad=0.4 pd 3 w=3 l=0.18\n",
    "X2 a g s vss sky130_fd_pr__nfet_01v8 ad=0.4 l=0.18\n",
    "X2 a g s vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 m=2\n",
    "X2 a g s vss sky130_fd_pr__nfet_01v8 w=three l=0.18\n",
])
def test_garbled_device_fails(tmp_path, body):
    result, target = run(tmp_path, LEFT + body)
    assert result.returncode != 0 and not target.exists()


def test_missing_file_fails(tmp_path):
    result = call(tmp_path / "absent", tmp_path / "out")
    assert result.returncode != 0 and not (tmp_path / "out").exists()


def test_no_subcircuit_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(LEFT)
    result = call(source, tmp_path / "out")
    assert result.returncode != 0 and not (tmp_path / "out").exists()
