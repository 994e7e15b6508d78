import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Typical corner as sign-off loads it
MODEL_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
PARAMETERS = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
              "mismatch_factor=1"]
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]


def deck_folder(factory, name, kit=False):
    # A run folder with a header deck: the kit's typical corner, or none for a stand-in
    folder = factory.mktemp(name)
    if kit:
        models = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
        assert models.is_dir(), f"no sky130A kit under {models}"
        header = ["* typical corner"] + [f".param {line}" for line in PARAMETERS]
        header += [f".include {models / model}" for model in MODEL_FILES]
        header += [".option seed=1 reltol=1e-4"]
    else:
        header = ["* stand-in comparator"]
    header += [".temp 27", ".param vdd=1.8"]
    (folder / "header.sp").write_text("\n".join(header) + "\n")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return folder


def variant(template, folder, name, **changes):
    # A copy of a test deck with each key=value replaced once
    text = template.read_text().replace("../../", f"{ROOT}/")
    for key, value in changes.items():
        text, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", text, count=1)
        assert count == 1, key
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def run_deck(folder, deck, timeout=120):
    result = subprocess.run(["ngspice", "-b", "header.sp", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    return result.returncode, result.stdout + result.stderr


FIGURE = re.compile(r"^(\w+)\s*=\s*(\S*)\s*$", re.M)
ERROR_LINE = r"^\s*error.*$"


def read_figures(returncode, text, names, failure, error=ERROR_LINE):
    """Each of names printed once as 'name = number' in an ngspice log. An error line, a
    non-zero exit, a repeated, missing, unparsed or non-finite figure raises failure."""
    found = re.search(error, text, re.I | re.M)
    if found:
        raise failure(found[0].strip())
    if returncode != 0:
        raise failure(f"ngspice exit code {returncode}")
    figures = {}
    for name, value in FIGURE.findall(text):
        if name not in names:
            continue
        if name in figures:
            raise failure(f"{name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise failure(f"{name} is not a number: {value}") from None
        if not math.isfinite(figures[name]):
            raise failure(f"{name} is {value}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise failure(f"missing {', '.join(missing)}")
    return figures
