"""Icarus benches and the d_cosim smoke run of nartune_cal."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from test_search import CASES_FILE, read_cases

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "nartune_cal.sv"
CASE_BENCH = ROOT / "tb" / "nartune_cal_tb.sv"
RESET_BENCH = ROOT / "tb" / "nartune_cal_reset_tb.sv"
SMOKE_DECK = ROOT / "tests" / "cases" / "cal_cosim_smoke.sp"
TIMEOUT_S = 120


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so this check cannot run"
    return path


def figure(output, name):
    matches = re.findall(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
    assert len(matches) == 1, f"expected one line '{name} = ...', found {len(matches)}\n{output}"
    return float(matches[0])


def simulate(bench, rtl, folder, *plusargs):
    image = folder / (bench.stem + ".vvp")
    subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), str(bench), str(rtl)],
                   check=True, capture_output=True, text=True, timeout=TIMEOUT_S)
    return subprocess.run([tool("vvp"), "-n", str(image), *plusargs],
                          capture_output=True, text=True, timeout=TIMEOUT_S)


def run_cases(rtl, folder, cases_file=CASES_FILE):
    run = simulate(CASE_BENCH, rtl, folder, f"+cases={cases_file}")
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_case_bench(tmp_path):
    output = run_cases(RTL, tmp_path)
    print(output)
    assert figure(output, "cases") == len(read_cases(CASES_FILE))
    assert figure(output, "failures") == 0


def test_reset_bench(tmp_path):
    run = simulate(RESET_BENCH, RTL, tmp_path)
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figure(run.stdout, "reset_unknowns") == 0
    assert figure(run.stdout, "reset_mismatches") == 0


def test_case_bench_missing_file(tmp_path):
    run = simulate(CASE_BENCH, RTL, tmp_path, f"+cases={tmp_path / 'missing.txt'}")
    assert run.returncode != 0
    assert "cannot open" in run.stdout
    assert "failures =" not in run.stdout


def test_case_bench_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("typical 0 -1 5 97 8465 2625 2575 2550\n")
    run = simulate(CASE_BENCH, RTL, tmp_path, f"+cases={garbled}")
    assert run.returncode != 0
    assert "expected 22" in run.stdout
    assert "failures =" not in run.stdout


# Each entry plants one deliberate test bug in a copy of the RTL and names a
# case that must then fail. The product file is never changed.
PLANTED_BUGS = {
    "tie_goes_up": ("(rejected_distance < kept_distance)", "(rejected_distance <= kept_distance)",
                    "tie_keeps_lower"),
    "window_too_long": ("localparam int unsigned WINDOW_CLOSE = WINDOW_OPEN + WINDOW_CYCLES;",
                        "localparam int unsigned WINDOW_CLOSE = WINDOW_OPEN + WINDOW_CYCLES + 1;",
                        "typical"),
    "ready_ignored": ("if (ready_sync[1]) begin", "if (1'b1) begin", "ready_late"),
    "clear_on_div_clock": ("always_ff @(posedge clk_div or posedge clear) begin",
                           "always_ff @(posedge clk_div) begin", "div_stops_kept"),
    "no_fifth_window": ("end else if (result_next == 4'd0) begin", "end else if (1'b0) begin",
                        "code0_answer"),
}


@pytest.mark.parametrize("bug", sorted(PLANTED_BUGS))
def test_bench_catches_planted_bug(bug, tmp_path):
    original, planted, case = PLANTED_BUGS[bug]
    source = RTL.read_text()
    assert source.count(original) == 1, f"text for the planted bug '{bug}' not found once in {RTL.name}"
    copy = tmp_path / RTL.name
    copy.write_text(f"// Deliberate test bug '{bug}', planted by tests/test_rtl.py in a copy.\n"
                    + source.replace(original, planted))
    output = run_cases(copy, tmp_path)
    assert figure(output, "failures") > 0
    assert re.search(rf"^case {case}\s.*FAIL$", output, re.MULTILINE), output


def test_cosim_smoke():
    tool("ngspice")
    tool("verilator")
    subprocess.run([tool("make"), "-f", "rtl/rtl.mk", "cosim"], cwd=ROOT, check=True,
                   capture_output=True, text=True, timeout=600)
    run = subprocess.run([tool("ngspice"), "-b", str(SMOKE_DECK)], cwd=ROOT,
                         capture_output=True, text=True, timeout=TIMEOUT_S)
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figure(run.stdout, "window_count") == 96
    assert figure(run.stdout, "band") == 15
    assert figure(run.stdout, "final_count") == 96
    assert figure(run.stdout, "done_us") == pytest.approx(1.75, abs=0.01)
