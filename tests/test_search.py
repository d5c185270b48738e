"""Known-answer tests of the band and amplitude search rules."""

import math
from pathlib import Path

import pytest

from nartune.search import (AmplitudeResult, SearchResult, amplitude_code, amplitude_search, band_search,
                            reachable_codes, readings, window_count)

CASES_FILE = Path(__file__).parent / "cases" / "search_cases.txt"
EVENTS_FILE = Path(__file__).parent / "cases" / "search_events.txt"
AMP_FILE = Path(__file__).parent / "cases" / "amp_cases.txt"
COUNT_STEP_MHZ = 25


def read_cases(path):
    """Cases of the shared known-answer file, as a list of dicts."""
    cases = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 23:
            raise ValueError(f"{path} line {number}: {len(fields)} fields, expected 23")
        try:
            ready_ns, stop_trial, code, count = (int(field) for field in fields[2:6])
            tried = tuple(int(digit, 16) for digit in fields[6])
            frequencies = [int(field) for field in fields[7:]]
        except ValueError as error:
            raise ValueError(f"{path} line {number}: {error}") from None
        for frequency in frequencies:
            if frequency <= 0 or frequency % COUNT_STEP_MHZ:
                raise ValueError(f"{path} line {number}: {frequency} MHz is not a positive multiple of 25 MHz")
        cases.append({"name": fields[0], "amplitude": fields[1], "ready_ns": ready_ns, "stop_trial": stop_trial,
                      "code": code, "count": count, "tried": tried,
                      "counts": [frequency // COUNT_STEP_MHZ for frequency in frequencies]})
    if not cases:
        raise ValueError(f"{path} holds no cases")
    return cases


def read_events(path):
    """Cases of the event file (start again or reset during a search), as a list of dicts."""
    cases = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 24 or fields[2] not in ("restart", "reset") or fields[3] not in ("amplitude", "window"):
            raise ValueError(f"{path} line {number}: expected 24 fields with event restart or reset "
                             "during the amplitude search or a window")
        try:
            cycle, code, count = (int(field) for field in fields[4:7])
            tried = tuple(int(digit, 16) for digit in fields[7])
            frequencies = [int(field) for field in fields[8:]]
        except ValueError as error:
            raise ValueError(f"{path} line {number}: {error}") from None
        if any(frequency <= 0 or frequency % COUNT_STEP_MHZ for frequency in frequencies):
            raise ValueError(f"{path} line {number}: a frequency is not a positive multiple of 25 MHz")
        cases.append({"name": fields[0], "amplitude": fields[1], "event": fields[2], "during": fields[3],
                      "cycle": cycle, "code": code, "count": count,
                      "tried": tried, "counts": [frequency // COUNT_STEP_MHZ for frequency in frequencies]})
    if not cases:
        raise ValueError(f"{path} holds no cases")
    return cases


def read_amplitude_cases(path):
    """Cases of the amplitude file, as a dict by name."""
    cases = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 36:
            raise ValueError(f"{path} line {number}: {len(fields)} fields, expected 36")
        try:
            trip = float(fields[1])
            code = int(fields[2])
            tried = tuple(int(trial) for trial in fields[3].split("."))
            swings = [float(field) for field in fields[4:]]
        except ValueError as error:
            raise ValueError(f"{path} line {number}: {error}") from None
        if fields[0] in cases:
            raise ValueError(f"{path} line {number}: case {fields[0]} given twice")
        cases[fields[0]] = {"trip": trip, "code": code, "tried": tried, "swings": swings}
    if not cases:
        raise ValueError(f"{path} holds no cases")
    return cases


def stopping_counter(counts, stop_trial):
    """Count of a code, reading 0 from window stop_trial on (DIV8 stopped)."""
    windows = []

    def count(code):
        windows.append(code)
        if 0 <= stop_trial < len(windows):
            return 0
        return counts[code]

    return count


SHARED_CASES = read_cases(CASES_FILE)


@pytest.mark.parametrize("case", SHARED_CASES, ids=[case["name"] for case in SHARED_CASES])
def test_shared_case(case):
    result = band_search(stopping_counter(case["counts"], case["stop_trial"]))
    assert result == SearchResult(case["code"], case["count"], case["tried"])


EVENT_CASES = read_events(EVENTS_FILE)


@pytest.mark.parametrize("case", EVENT_CASES, ids=[case["name"] for case in EVENT_CASES])
def test_event_case_ends_as_a_fresh_search(case):
    # the search after the event is whole, and the codes before it are the start of the same search;
    # an event during the amplitude search comes before the first band trial leaves code 8
    fresh = band_search(case["counts"])
    assert (case["code"], case["count"]) == (fresh.code, fresh.count)
    before = case["tried"][:len(case["tried"]) - len(fresh.tried)]
    assert case["tried"][len(before):] == fresh.tried
    if case["during"] == "amplitude":
        assert before == ()
    else:
        assert 0 < len(before) < len(fresh.tried) and before == fresh.tried[:len(before)]


def test_event_file_has_both_events():
    assert {case["event"] for case in EVENT_CASES} == {"restart", "reset"}
    assert {(case["event"], case["during"]) for case in EVENT_CASES} == {
        (event, during) for event in ("restart", "reset") for during in ("amplitude", "window")}


AMPLITUDE_CASES = read_amplitude_cases(AMP_FILE)


@pytest.mark.parametrize("name", sorted(AMPLITUDE_CASES))
def test_amplitude_case(name):
    case = AMPLITUDE_CASES[name]
    assert amplitude_code(case["swings"], case["trip"]) == AmplitudeResult(case["code"], case["tried"])


def test_amplitude_file_has_its_ends():
    codes = {name: case["code"] for name, case in AMPLITUDE_CASES.items()}
    assert codes["stuck_low"] == 31 and codes["stuck_high"] == 0
    assert codes["at_trip"] == 14
    assert {0, 31} <= set(codes.values())


def test_every_amplitude_case_runs_in_the_bench():
    # the bench runs an amplitude case only through a band or event case that names it
    named = {case["amplitude"] for case in SHARED_CASES + EVENT_CASES}
    assert named <= set(AMPLITUDE_CASES)
    assert set(AMPLITUDE_CASES) <= named


def test_shared_file_has_directed_cases():
    names = {case["name"] for case in SHARED_CASES}
    assert {"typical", "code0_answer", "code15_kept", "div_stops_kept", "ready_late",
            "tie_keeps_lower"} <= names


# rule on plain tables
TYPICAL = [105, 103, 102, 100, 99, 97, 94, 93, 92, 91, 89, 88, 87, 85, 84, 83]


def test_typical_part():
    assert band_search(TYPICAL) == SearchResult(5, 97, (8, 4, 6, 5))


def test_nearer_code_in_both_orders():
    lower_nearer = TYPICAL[:5] + [97, 94] + TYPICAL[7:]
    upper_nearer = TYPICAL[:5] + [99, 95] + TYPICAL[7:]
    assert band_search(lower_nearer).code == 5
    assert band_search(upper_nearer) == SearchResult(6, 95, (8, 4, 6, 5))


def test_tie_keeps_lower_code():
    assert band_search(TYPICAL[:5] + [98, 94] + TYPICAL[7:]) == SearchResult(5, 98, (8, 4, 6, 5))


def test_exactly_target_is_kept():
    counts = [100] * 8 + [96] + [90] * 7
    assert band_search(counts) == SearchResult(8, 96, (8, 12, 10, 9))


def test_fifth_window_only_at_code_zero():
    slow = [97, 94] + [90] * 14
    assert band_search(slow) == SearchResult(0, 97, (8, 4, 2, 1, 0))
    assert band_search([99, 95] + [90] * 14) == SearchResult(1, 95, (8, 4, 2, 1, 0))


def test_code15_kept_and_beaten():
    fast = list(range(120, 104, -1))
    fast[15] = 97
    assert band_search(fast) == SearchResult(15, 97, (8, 12, 14, 15))
    fast[14], fast[15] = 98, 95
    assert band_search(fast) == SearchResult(15, 95, (8, 12, 14, 15))


def test_stopped_divider_walks_to_code_zero():
    result = band_search(stopping_counter(TYPICAL, 1))
    assert result == SearchResult(0, 0, (8, 4, 2, 1, 0))


def test_callable_asked_once_a_window():
    asked = []
    band_search(lambda code: asked.append(code) or TYPICAL[code])
    assert asked == [8, 4, 6, 5]


def test_custom_target():
    assert band_search(TYPICAL, target=100).code == 3


# amplitude rule on plain tables
RISING = [500 + 28 * code for code in range(32)]


def test_typical_tail_search():
    assert amplitude_code(RISING, 850) == AmplitudeResult(12, (16, 8, 12, 14, 13))


def test_trip_scales_the_answer():
    # twice the trip, or half, moves the code far from 12
    assert amplitude_code(RISING, 1700).code == 31
    assert amplitude_code(RISING, 425).code == 0
    assert amplitude_code([2 * swing for swing in RISING], 850).code == 0


def test_swing_at_the_trip_keeps_the_bit():
    swings = [500 + 25 * code for code in range(32)]
    assert amplitude_code(swings, 850).code == 14
    assert amplitude_code(swings, 849.999).code == 13


def test_comparator_stuck():
    assert amplitude_search([False] * 32) == AmplitudeResult(31, (16, 24, 28, 30, 31))
    assert amplitude_search([True] * 32) == AmplitudeResult(0, (16, 8, 4, 2, 1))


def test_comparator_asked_once_a_trial():
    asked = []
    result = amplitude_search(lambda code: asked.append(code) or RISING[code] > 850)
    assert asked == [16, 8, 12, 14, 13] and result.code == 12


def test_comparator_that_changes_its_mind():
    # the rule keeps what each trial decided, even when a later answer disagrees
    answers = iter([False, True, True, True, True])
    assert amplitude_search(lambda code: next(answers)) == AmplitudeResult(16, (16, 24, 20, 18, 17))


@pytest.mark.parametrize("table", [[False] * 31, [False] * 33, "0" * 32, [0] * 32, [None] * 32])
def test_bad_comparator_table(table):
    with pytest.raises(ValueError):
        amplitude_search(table)


@pytest.mark.parametrize("swings, trip, message", [
    (RISING[:31], 850, "32 swings"),
    (RISING + [900], 850, "32 swings"),
    (RISING[:5] + [math.nan] + RISING[6:], 850, "tail code 5"),
    (RISING[:5] + [-1.0] + RISING[6:], 850, "tail code 5"),
    (RISING[:5] + ["500"] + RISING[6:], 850, "tail code 5"),
    (RISING[:5] + [True] + RISING[6:], 850, "tail code 5"),
    (RISING, math.inf, "trip"),
    (RISING, None, "trip"),
    ("x" * 32, 850, "32 swings"),
])
def test_bad_swing_table(swings, trip, message):
    with pytest.raises(ValueError, match=message):
        amplitude_code(swings, trip)


def test_amplitude_reader_rejects_garbled_files(tmp_path):
    good = [line for line in AMP_FILE.read_text().splitlines() if line.startswith("typical ")][0]
    short = tmp_path / "short.txt"
    short.write_text(good.rsplit(maxsplit=1)[0] + "\n")
    text = tmp_path / "text.txt"
    text.write_text(good.replace(" 1368", " 13x8") + "\n")
    trials = tmp_path / "trials.txt"
    trials.write_text(good.replace("16.8.12.14.13", "16.8.12.14.x") + "\n")
    twice = tmp_path / "twice.txt"
    twice.write_text(good + "\n" + good + "\n")
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    for path in (short, text, trials, twice, empty):
        with pytest.raises(ValueError):
            read_amplitude_cases(path)


# window count
@pytest.mark.parametrize("frequency_hz, expected", [
    (2.4e9, 96), (2.425e9, 97), (2.424e9, 96), (2.0e9, 80), (3.0e9, 120), (0.0, 0)])
def test_window_count(frequency_hz, expected):
    assert window_count(frequency_hz) == expected


@pytest.mark.parametrize("frequency_hz", [-1.0, math.nan, math.inf, 7e9])
def test_window_count_rejects(frequency_hz):
    with pytest.raises(ValueError):
        window_count(frequency_hz)


# bad input
@pytest.mark.parametrize("counts", [[96] * 15, [96] * 17, "9" * 16])
def test_table_of_wrong_length(counts):
    with pytest.raises(ValueError):
        band_search(counts)


@pytest.mark.parametrize("bad", [-1, 256, 96.0, None, True])
def test_bad_count(bad):
    counts = list(TYPICAL)
    counts[8] = bad
    with pytest.raises(ValueError, match="code 8"):
        band_search(counts)


def test_case_reader_rejects_garbled_files(tmp_path):
    good = CASES_FILE.read_text().splitlines()[-1]
    short = tmp_path / "short.txt"
    short.write_text(good.rsplit(maxsplit=1)[0] + "\n")
    off_grid = tmp_path / "off_grid.txt"
    off_grid.write_text(good.rsplit(maxsplit=1)[0] + " 2080\n")
    text = tmp_path / "text.txt"
    text.write_text(good.replace(" 8465 ", " 84x5 ") + "\n")
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    for path in (short, off_grid, text, empty):
        with pytest.raises(ValueError):
            read_cases(path)
    with pytest.raises(FileNotFoundError):
        read_cases(tmp_path / "missing.txt")


# codes reachable under both count readings
def test_single_reading_where_frequency_is_a_multiple():
    assert readings(2400e6) == (96,)
    assert readings(2410e6) == (96, 97)


def test_both_neighbours_reachable_near_a_boundary():
    # code 5 at 2410 MHz reads 96 or 97, code 6 at 2385 MHz reads 95 or 96
    frequencies = [(2410 - 25 * (code - 5)) * 1e6 for code in range(16)]
    assert set(reachable_codes(frequencies)) == {5, 6}


def test_one_code_when_every_reading_agrees():
    frequencies = [(2400 - 40 * (code - 5)) * 1e6 for code in range(16)]
    assert set(reachable_codes(frequencies)) == {5}


def test_reachable_codes_refuses_a_short_table():
    with pytest.raises(ValueError):
        reachable_codes([2.4e9] * 15)
