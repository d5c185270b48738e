"""Icarus benches and the d_cosim smoke run of nartune_cal."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nartune.logic_cases import case_line
from test_search import AMP_FILE, CASES_FILE, EVENTS_FILE, read_amplitude_cases, read_cases, read_events

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "nartune_cal.sv"
CASE_BENCH = ROOT / "tb" / "nartune_cal_tb.sv"
RESET_BENCH = ROOT / "tb" / "nartune_cal_reset_tb.sv"
SMOKE_DECK = ROOT / "tests" / "cases" / "cal_cosim_smoke.sp"
AMP_TABLE = ROOT / "tests" / "cases" / "amp_model_table.txt"
TIMEOUT_S = 120

# ready_150 read 1667 ns from ready to done with the band search alone (rtl/nartune_cal.sv
# before the amplitude search, same bench timing), and may grow by 100 ns at most.
BAND_SEARCH_ALONE_NS = 1667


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


def run_cases(rtl, folder, cases_file=CASES_FILE, *plusargs):
    run = simulate(CASE_BENCH, rtl, folder, f"+cases={cases_file}", f"+amp={AMP_FILE}", *plusargs)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_case_bench(tmp_path):
    output = run_cases(RTL, tmp_path)
    print(output)
    assert figure(output, "cases") == len(read_cases(CASES_FILE))
    assert figure(output, "failures") == 0
    amplitude = read_amplitude_cases(AMP_FILE)
    for case in read_cases(CASES_FILE):
        expected = amplitude[case["amplitude"]]
        trials = ".".join(str(trial) for trial in expected["tried"])
        assert re.search(rf"^case {case['name']}\s+band {case['code']} .* tail {expected['code']} tried {trials} .*pass$",
                         output, re.MULTILINE), case["name"]


def test_amplitude_search_costs_little_time(tmp_path):
    # ready 150 ns after start, 133 ns after hold rises
    output = run_cases(RTL, tmp_path)
    done_ns = float(re.search(r"^case ready_150\s.* done (\d+) ns after ready", output, re.MULTILINE).group(1))
    assert BAND_SEARCH_ALONE_NS < done_ns <= BAND_SEARCH_ALONE_NS + 100


def test_reset_bench(tmp_path):
    run = simulate(RESET_BENCH, RTL, tmp_path)
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figure(run.stdout, "reset_unknowns") == 0
    assert figure(run.stdout, "reset_mismatches") == 0


def test_case_bench_missing_file(tmp_path):
    run = simulate(CASE_BENCH, RTL, tmp_path, f"+cases={tmp_path / 'missing.txt'}", f"+amp={AMP_FILE}")
    assert run.returncode != 0
    assert "cannot open" in run.stdout
    assert "failures =" not in run.stdout


def test_case_bench_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("typical typical 0 -1 5 97 8465 2625 2575 2550\n")
    run = simulate(CASE_BENCH, RTL, tmp_path, f"+cases={garbled}", f"+amp={AMP_FILE}")
    assert run.returncode != 0
    assert "expected 23" in run.stdout
    assert "failures =" not in run.stdout


def test_case_bench_needs_amplitude_file(tmp_path):
    run = simulate(CASE_BENCH, RTL, tmp_path, f"+cases={CASES_FILE}")
    assert run.returncode != 0 and "give +amp=FILE" in run.stdout
    run = simulate(CASE_BENCH, RTL, tmp_path, f"+cases={CASES_FILE}", f"+amp={tmp_path / 'missing.txt'}")
    assert run.returncode != 0 and "cannot open" in run.stdout
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    run = simulate(CASE_BENCH, RTL, tmp_path, f"+cases={CASES_FILE}", f"+amp={empty}")
    assert run.returncode != 0 and "holds no amplitude case" in run.stdout
    assert "failures =" not in run.stdout


@pytest.mark.parametrize("change, message", [
    (lambda line: line.rsplit(maxsplit=1)[0], "expected 36"),
    (lambda line: line.replace(" 1368", " 13x8"), "is not a swing or trip"),
    (lambda line: line.replace(" 1368", " -1368"), "is not a swing or trip"),
    (lambda line: line.replace("typical               850  12", "typical               850  1x"), "not 0 to 31"),
    (lambda line: line.replace("typical               850  12", "typical               850  32"), "not 0 to 31"),
])
def test_amplitude_file_garbled(tmp_path, change, message):
    line = [line for line in AMP_FILE.read_text().splitlines() if line.startswith("typical ")][0]
    garbled = tmp_path / "amp.txt"
    garbled.write_text(change(line) + "\n")
    run = simulate(CASE_BENCH, RTL, tmp_path, f"+cases={CASES_FILE}", f"+amp={garbled}")
    assert run.returncode != 0
    assert message in run.stdout, run.stdout
    assert "failures =" not in run.stdout


def test_unknown_amplitude_case(tmp_path):
    cases = tmp_path / "cases.txt"
    cases.write_text(CASES_FILE.read_text().replace("typical             typical ", "typical             nokit   "))
    run = simulate(CASE_BENCH, RTL, tmp_path, f"+cases={cases}", f"+amp={AMP_FILE}")
    assert run.returncode != 0
    assert "names amplitude case nokit" in run.stdout
    assert "failures =" not in run.stdout


def test_event_cases(tmp_path):
    output = run_cases(RTL, tmp_path, CASES_FILE, f"+events={EVENTS_FILE}")
    print(output)
    assert figure(output, "cases") == len(read_cases(CASES_FILE)) + len(read_events(EVENTS_FILE))
    assert figure(output, "failures") == 0
    for case in read_events(EVENTS_FILE):
        assert re.search(rf"^case {case['name']}\s.*pass$", output, re.MULTILINE), output


def model_file(folder, *lines):
    path = folder / "model_cases.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_model_case_on_linear_bands(tmp_path):
    cases = model_file(tmp_path, case_line("model_linear", AMP_TABLE.read_text()))
    output = run_cases(RTL, tmp_path, CASES_FILE, f"+model={cases}")
    print(output)
    assert re.search(r"^case model_linear\s+band 5 count 96 tried 8465 +tail 15 .*margin 120\.0 MHz  pass$",
                     output, re.MULTILINE), output
    assert figure(output, "model_cases") == 1
    assert figure(output, "model_margin_mhz") == 120
    assert figure(output, "failures") == 0


def test_model_case_misses_are_counted(tmp_path):
    # wrong expected code, a band too narrow for 2.4 GHz at 0.3 V, then a wrong expected tail code
    good = case_line("model_linear", AMP_TABLE.read_text()).split()
    wrong_code = " ".join(["wrong_code", "6", *good[2:]])
    narrow = list(good)
    narrow[0], narrow[36 + 5] = "narrow_band", "2410.0"
    wrong_tail = " ".join(["wrong_tail", good[1], "14", *good[3:]])
    cases = model_file(tmp_path, wrong_code, " ".join(narrow), wrong_tail)
    output = run_cases(RTL, tmp_path, CASES_FILE, f"+model={cases}")
    assert figure(output, "failures") == 3
    assert figure(output, "model_margin_mhz") == -10
    assert re.search(r"^misses: wrong_code narrow_band wrong_tail$", output, re.MULTILINE), output
    assert re.search(r"^case wrong_tail\s.*tail 15 .*FAIL, wrong tail code$", output, re.MULTILINE), output
    assert re.search(r"^case wrong_code\s.*FAIL, code not among the right ones$", output, re.MULTILINE), output
    assert re.search(r"^case narrow_band\s.*FAIL, 2\.4 GHz outside the band$", output, re.MULTILINE), output


AMPLITUDE_FIELDS = "15 850.5 " + "800.0 " * 32


@pytest.mark.parametrize("line, message", [
    ("model_tt 5 " + AMPLITUDE_FIELDS + "2400.0 " * 47, "expected 84"),
    ("model_tt 5 " + "2400.0 " * 48, "expected 84"),
    ("model_tt 5 " + AMPLITUDE_FIELDS + "2400.0 " * 47 + "24x0", "not a positive frequency"),
    ("model_tt 5 " + AMPLITUDE_FIELDS + "2400.0 " * 47 + "-2400", "not a positive frequency"),
    ("model_tt 5g " + AMPLITUDE_FIELDS + "2400.0 " * 48, "not hex digits"),
    ("model_tt 5 " + AMPLITUDE_FIELDS.replace("15 ", "1f ", 1) + "2400.0 " * 48, "tail code '1f' is not 0 to 31"),
    ("model_tt 5 " + AMPLITUDE_FIELDS.replace("850.5", "nan") + "2400.0 " * 48, "is not a swing or trip"),
    ("model_tt 5 " + AMPLITUDE_FIELDS.replace("800.0 ", "8o0.0 ", 1) + "2400.0 " * 48, "is not a swing or trip"),
])
def test_model_file_garbled(tmp_path, line, message):
    run = simulate(CASE_BENCH, RTL, tmp_path, f"+cases={CASES_FILE}", f"+amp={AMP_FILE}",
                   f"+model={model_file(tmp_path, line)}")
    assert run.returncode != 0
    assert message in run.stdout
    assert "failures =" not in run.stdout


@pytest.mark.parametrize("plusarg", ["events", "model"])
def test_missing_or_empty_extra_file(tmp_path, plusarg):
    run = simulate(CASE_BENCH, RTL, tmp_path, f"+cases={CASES_FILE}", f"+amp={AMP_FILE}",
                   f"+{plusarg}={tmp_path / 'missing.txt'}")
    assert run.returncode != 0 and "cannot open" in run.stdout
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    run = simulate(CASE_BENCH, RTL, tmp_path, f"+cases={CASES_FILE}", f"+amp={AMP_FILE}", f"+{plusarg}={empty}")
    assert run.returncode != 0 and "holds no" in run.stdout
    assert "failures =" not in run.stdout


def test_event_file_with_unknown_event(tmp_path):
    garbled = tmp_path / "events.txt"
    garbled.write_text(EVENTS_FILE.read_text().replace(" restart ", " pause "))
    run = simulate(CASE_BENCH, RTL, tmp_path, f"+cases={CASES_FILE}", f"+amp={AMP_FILE}", f"+events={garbled}")
    assert run.returncode != 0
    assert "neither restart nor reset" in run.stdout


def test_event_file_with_unknown_search(tmp_path):
    garbled = tmp_path / "events.txt"
    garbled.write_text(EVENTS_FILE.read_text().replace(" window ", " pause "))
    run = simulate(CASE_BENCH, RTL, tmp_path, f"+cases={CASES_FILE}", f"+amp={AMP_FILE}", f"+events={garbled}")
    assert run.returncode != 0
    assert "neither amplitude nor window" in run.stdout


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
    "amplitude_sense_swapped": ("assign tail_kept_next = amp_high ? tail_kept : tail;",
                                "assign tail_kept_next = amp_high ? tail : tail_kept;", "typical"),
    "amplitude_one_cycle_a_bit": ("amp_decide <= !amp_decide;", "amp_decide <= 1'b1;", "typical"),
    "amplitude_trial_from_old_code": ("tail     <= tail_kept_next | (tail_bit >> 1);",
                                      "tail     <= tail_kept | (tail_bit >> 1);", "typical"),
    "tail_moves_in_band_search": ("tick  <= 5'd0;\n                        count <= edge_count;\n",
                                  "tick  <= 5'd0;\n                        count <= edge_count;\n"
                                  "                        tail  <= tail + 5'd1;\n", "typical"),
    "wrong_reset_code": ("parameter logic [4:0]  TAIL_RESET = 5'd11", "parameter logic [4:0]  TAIL_RESET = 5'd13",
                         "reset_in_amplitude"),
}


@pytest.mark.parametrize("bug", sorted(PLANTED_BUGS))
def test_bench_catches_planted_bug(bug, tmp_path):
    original, planted, case = PLANTED_BUGS[bug]
    source = RTL.read_text()
    assert source.count(original) == 1, f"text for the planted bug '{bug}' not found once in {RTL.name}"
    copy = tmp_path / RTL.name
    copy.write_text(f"// Deliberate test bug '{bug}', planted by tests/test_rtl.py in a copy.\n"
                    + source.replace(original, planted))
    output = run_cases(copy, tmp_path, CASES_FILE, f"+events={EVENTS_FILE}")
    assert figure(output, "failures") > 0
    assert re.search(rf"^case {case}\s.*  FAIL(, .*)?$", output, re.MULTILINE), output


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
    assert figure(run.stdout, "tail") == 31
    # 1.75 us with the band search alone, and 11 reference cycles more for the amplitude search
    assert figure(run.stdout, "done_us") == pytest.approx(1.97, abs=0.01)
