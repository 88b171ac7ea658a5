import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

from logic_report import ReportError, figures

CASES = ROOT / "tests" / "cases" / "logic"


@pytest.mark.parametrize(
    "name, expected",
    [
        ("passed.log", {"failures": 0, "checks": 438, "reset_unknowns": 0}),
        ("failed.log", {"failures": 2, "checks": 438, "reset_unknowns": 3}),
    ],
)
def test_figures_as_printed(name, expected):
    assert figures((CASES / name).read_text(), name) == expected


@pytest.mark.parametrize(
    "name",
    ["fatal.log", "error_line.log", "no_reset.log", "twice.log", "fraction.log", "negative.log", "no_checks.log", "unknown_figure.log", "empty.log"],
)
def test_output_that_cannot_be_trusted_fails(name):
    with pytest.raises(ReportError):
        figures((CASES / name).read_text(), name)


REGISTER = """`timescale 1ns/1ps
module weylift_trim #(parameter int CHANNELS = 1) (input logic clk, rst_n, input logic [CHANNELS-1:0] load,
  input logic [2:0] code, output logic [3*CHANNELS-1:0] trim);
  assign trim = '0;
endmodule
"""

MODEL = """`timescale 1ns/1ps
module weylift (input logic IN);
endmodule
"""


def bench_copy(tmp_path, register, bench):
    for folder in ("benches/lib", "rtl", "model"):
        (tmp_path / folder).mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "trim_logic.py", tmp_path / "benches")
    for module in ("logic_report.py", "command.py"):
        shutil.copy(ROOT / "benches" / "lib" / module, tmp_path / "benches" / "lib")
    (tmp_path / "rtl" / "weylift_trim.sv").write_text(register)
    (tmp_path / "model" / "weylift.sv").write_text(MODEL)
    (tmp_path / "model" / "parameters.txt").write_text("")
    (tmp_path / "benches" / "trim_logic.sv").write_text(bench)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, str(tmp_path / "benches" / "trim_logic.py")], capture_output=True, text=True, env=environment, timeout=120)


def test_counts_from_a_finished_bench(tmp_path):
    bench = 'module trim_logic; initial begin $display("failures = 1"); $display("checks = 5"); $display("reset_unknowns = 2"); $finish; end endmodule\n'
    result = bench_copy(tmp_path, REGISTER, bench)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 1", "checks = 5", "reset_unknowns = 2"]


@pytest.mark.parametrize(
    "register, bench",
    [
        ("module weylift_trim(\n", 'module trim_logic; initial $display("failures = 0"); endmodule\n'),
        (REGISTER, 'module trim_logic; initial begin $display("failures = 0"); $display("checks = 5"); $fatal(1, "stop"); end endmodule\n'),
        (REGISTER, 'module trim_logic; initial begin $display("failures = 0"); $display("checks = 5"); $finish; end endmodule\n'),
    ],
    ids=["compile error", "fatal", "unfinished"],
)
def test_failed_bench_prints_no_figure(tmp_path, register, bench):
    result = bench_copy(tmp_path, register, bench)
    assert result.returncode != 0
    assert " = " not in result.stdout
