import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = sorted((ROOT / "spice").glob("*.sp"))


def instances(path):
    # name -> (model and sizes, the name it claims to match)
    found = {}
    for line in path.read_text().splitlines():
        body, _, comment = line.partition(";")
        words = body.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        sizes = tuple(sorted(word for word in words if "=" in word))
        claim = re.search(r"matches (\w+)", comment)
        found[words[0]] = ((model, sizes), claim.group(1) if claim else None)
    return found


@pytest.mark.parametrize("path", SCHEMATICS, ids=lambda path: path.name)
def test_matched_devices_are_equal(path):
    found = instances(path)
    for name, (device, claim) in found.items():
        if claim is not None:
            assert claim in found, f"{name} claims to match {claim}, which is not in {path.name}"
            assert device == found[claim][0], f"{name} differs from {claim} in {path.name}"
