import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# replica in benches/levels.sp -> schematic file and instance it copies
COPIES = {
    "xr_s1tb": ("tia_stage1.sp", "xtb"), "xr_s1tc": ("tia_stage1.sp", "xtc"), "xr_s1p": ("tia_stage1.sp", "xm1p"),
    "xr_s2tb": ("tia_stage2.sp", "xtb"), "xr_s2tc": ("tia_stage2.sp", "xtc"), "xr_s2p": ("tia_stage2.sp", "xm2p"),
    "xr_c1t": ("cmfb_amp.sp", "xmt"), "xr_c1a": ("cmfb_amp.sp", "xma"), "xr_c1b": ("cmfb_amp.sp", "xmb"),
    "xr_c1o": ("cmfb_amp.sp", "xpo"), "xr_c1m": ("cmfb_amp.sp", "xpm"), "xr_c1n": ("cmfb_amp.sp", "xno"),
    "xr_c2t": ("cmfb_amp.sp", "xmt"), "xr_c2a": ("cmfb_amp.sp", "xma"), "xr_c2b": ("cmfb_amp.sp", "xmb"),
    "xr_c2o": ("cmfb_amp.sp", "xpo"), "xr_c2m": ("cmfb_amp.sp", "xpm"), "xr_c2n": ("cmfb_amp.sp", "xno"),
    "xr_bm2": ("beta_bias.sp", "xm2"), "xr_bn1": ("beta_bias.sp", "xn1"), "xr_bn2": ("beta_bias.sp", "xn2"),
    "xr_bm5": ("beta_bias.sp", "xm5"), "xr_bm6": ("beta_bias.sp", "xm6"), "xr_bp2": ("beta_bias.sp", "xp2"),
    "xr_bp3": ("beta_bias.sp", "xp3"), "xr_bp4": ("beta_bias.sp", "xp4"), "xr_bp5": ("beta_bias.sp", "xp5"),
    "xr_du5": ("trim_dac.sp", "xunit5_1"), "xr_ds5": ("trim_dac.sp", "xsw5_p"),
}


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if len(words) > 5 and re.match(r"sky130_fd_pr__[np]fet", words[5]):
            values = dict(word.split("=") for word in words[6:] if "=" in word)
            found[words[0]] = (words[5], float(values["w"]), int(values.get("nf", 1)), float(values["l"]))
    return found


def test_every_replica_is_listed():
    assert set(devices(ROOT / "benches" / "levels.sp")) == set(COPIES)


@pytest.mark.parametrize("replica", sorted(COPIES))
def test_replica_is_one_finger_of_its_device(replica):
    model, width, fingers, length = devices(ROOT / "benches" / "levels.sp")[replica]
    schematic, instance = COPIES[replica]
    original = devices(ROOT / "spice" / schematic)[instance]
    assert fingers == 1
    assert (model, width, length) == pytest.approx((original[0], original[1] / original[2], original[3]))
