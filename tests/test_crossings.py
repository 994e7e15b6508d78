import tomllib

from tool_runner import ROOT, run_tool

OVERLOAD_ROWS = ["overload_reversal", "overload_fold", "overload_pin_high", "overload_dc_pin_high",
                 "overload_dc_pin_low", "overload_pin_low", "overload_recovery"]
LIMIT_KEYS = ["figure", "min", "max", "unit"]


def sweep(path=ROOT / "signoff" / "crossed.toml"):
    result = run_tool("crossings.py", path)
    assert result.returncode == 0, result.stderr
    return tomllib.loads(result.stdout)


def rows(config):
    return {row["name"]: row for row in config["spec"]}


def test_every_crossing_once():
    corners = sweep()["corner"]
    assert len(corners) == 60
    assert len({corner["name"] for corner in corners}) == 60
    keys = {(c["process"], c["vdd"], c["temp"], c.get("res", "nominal"), c.get("cap", "nominal"))
            for c in corners}
    assert len(keys) == 60
    assert all(c.get("res", "nominal") == c.get("cap", "nominal") for c in corners)
    names = {corner["name"] for corner in corners}
    assert {"ss_1v98_m40c_rhigh", "fs_1v62_85c_rlow", "tt_1v62_m40c_rnominal"} <= names


def test_overload_carried_with_the_lane_limits():
    config = sweep()
    assert "overload" in {bench["name"] for bench in config["bench"]}
    lane = tomllib.loads((ROOT / "signoff" / "grunion.toml").read_text())
    crossed, locked = rows(config), rows(lane)
    for name in OVERLOAD_ROWS:
        assert {key: crossed[name].get(key) for key in LIMIT_KEYS} == \
            {key: locked[name].get(key) for key in LIMIT_KEYS}


def test_hd3_left_out_and_comparator_added():
    config = sweep()
    benches = {bench["name"] for bench in config["bench"]}
    assert "hd3" not in benches and "comp" in benches
    assert "hd3" not in rows(config) and "comparator_offset" in rows(config)


def test_missing_or_garbled_config_fails(tmp_path):
    assert run_tool("crossings.py", tmp_path / "none.toml").returncode != 0
    text = (ROOT / "signoff" / "crossed.toml").read_text()
    for marker in ["# CORNERS", "# CELLS"]:
        path = tmp_path / "garbled.toml"
        path.write_text(text.replace(marker, "# SOMETHING"))
        assert run_tool("crossings.py", path).returncode != 0
