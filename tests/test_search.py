"""Known-answer tests of the band search rule."""

import math
from pathlib import Path

import pytest

from nartune.search import SearchResult, band_search, reachable_codes, readings, window_count

CASES_FILE = Path(__file__).parent / "cases" / "search_cases.txt"
EVENTS_FILE = Path(__file__).parent / "cases" / "search_events.txt"
COUNT_STEP_MHZ = 25


def read_cases(path):
    """Cases of the shared known-answer file, as a list of dicts."""
    cases = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 22:
            raise ValueError(f"{path} line {number}: {len(fields)} fields, expected 22")
        try:
            ready_ns, stop_trial, code, count = (int(field) for field in fields[1:5])
            tried = tuple(int(digit, 16) for digit in fields[5])
            frequencies = [int(field) for field in fields[6:]]
        except ValueError as error:
            raise ValueError(f"{path} line {number}: {error}") from None
        for frequency in frequencies:
            if frequency <= 0 or frequency % COUNT_STEP_MHZ:
                raise ValueError(f"{path} line {number}: {frequency} MHz is not a positive multiple of 25 MHz")
        cases.append({"name": fields[0], "ready_ns": ready_ns, "stop_trial": stop_trial,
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
        if len(fields) != 22 or fields[1] not in ("restart", "reset"):
            raise ValueError(f"{path} line {number}: expected 22 fields with event restart or reset")
        try:
            cycle, code, count = (int(field) for field in fields[2:5])
            tried = tuple(int(digit, 16) for digit in fields[5])
            frequencies = [int(field) for field in fields[6:]]
        except ValueError as error:
            raise ValueError(f"{path} line {number}: {error}") from None
        if any(frequency <= 0 or frequency % COUNT_STEP_MHZ for frequency in frequencies):
            raise ValueError(f"{path} line {number}: a frequency is not a positive multiple of 25 MHz")
        cases.append({"name": fields[0], "event": fields[1], "cycle": cycle, "code": code, "count": count,
                      "tried": tried, "counts": [frequency // COUNT_STEP_MHZ for frequency in frequencies]})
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
    # the search after the event is whole, and the codes before it are the start of the same search
    fresh = band_search(case["counts"])
    assert (case["code"], case["count"]) == (fresh.code, fresh.count)
    before = case["tried"][:len(case["tried"]) - len(fresh.tried)]
    assert case["tried"][len(before):] == fresh.tried
    assert 0 < len(before) < len(fresh.tried) and before == fresh.tried[:len(before)]


def test_event_file_has_both_events():
    assert {case["event"] for case in EVENT_CASES} == {"restart", "reset"}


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
