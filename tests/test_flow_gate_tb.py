import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "flow" / "sar_cal_gate_tb.sv"
TARGETS = [0, 63, 32, 31, 1, 62, 42, 21]
ODD_TARGETS = [code for code in TARGETS if code % 2]

# Behavioural stand-in for the netlist, with one flaw chosen by FLAW:
# 1 LSB of trim stuck low, 2 a seventh decision, 3 trim never driven, 4 cmp_en never asserted
STAND_IN = """
module sar_cal (input logic clk, rst_n, cmp, output logic [5:0] trim, output logic cmp_en, done);
  localparam int FLAW = {flaw};
  logic [5:0] code, trial;
  int count;

  assign trim = FLAW == 3 ? 6'bx : FLAW == 1 ? code & 6'b111110 : code;

  always @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= 6'd32; trial <= 6'd32; cmp_en <= 1'b0; done <= 1'b0; count <= 0;
    end else if (cmp_en) begin
      code <= (cmp ? code : code & ~trial) | (trial >> 1);
      trial <= trial >> 1;
      if (trial == (FLAW == 2 ? 6'd0 : 6'd1)) begin
        cmp_en <= 1'b0;
        done <= 1'b1;
      end
    end else if (!done && FLAW != 4) begin
      count <= count + 1;
      if (count == 4) cmp_en <= 1'b1;
    end
endmodule
"""


def simulate(tmp_path, *sources):
    binary = tmp_path / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(TESTBENCH), *map(str, sources)],
                           capture_output=True, text=True, timeout=60)
    if build.returncode != 0:
        return None, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    counts = re.findall(r"^gate_failures = (\d+)$", run.stdout, re.M)
    assert len(counts) == 1, run.stdout
    return int(counts[0]), run.stdout


def stand_in(tmp_path, flaw):
    path = tmp_path / f"stand_in_{flaw}.sv"
    path.write_text(STAND_IN.format(flaw=flaw))
    return path


def test_rtl_passes(tmp_path):
    failures, log = simulate(tmp_path, ROOT / "rtl" / "sar_cal.sv")
    assert failures == 0, log


def test_stand_in_without_flaw_passes(tmp_path):
    failures, log = simulate(tmp_path, stand_in(tmp_path, 0))
    assert failures == 0, log


@pytest.mark.parametrize("flaw, expected", [
    (1, 2 * len(ODD_TARGETS)),  # wrong code, and again after done
    (2, 2 * len(TARGETS)),      # seven decisions, and again after done
    (3, 3 * len(TARGETS)),      # unknown in reset and in the search, no done
    (4, len(TARGETS)),          # no done
])
def test_flaw_counted(tmp_path, flaw, expected):
    failures, log = simulate(tmp_path, stand_in(tmp_path, flaw))
    assert failures == expected, log


def test_stuck_lsb_names_odd_targets(tmp_path):
    _, log = simulate(tmp_path, stand_in(tmp_path, 1))
    named = sorted({int(code) for code in re.findall(r"^FAIL target (\d+):", log, re.M)})
    assert named == sorted(ODD_TARGETS)


def test_missing_netlist_does_not_build(tmp_path):
    failures, log = simulate(tmp_path)
    assert failures is None
    assert "sar_cal" in log
