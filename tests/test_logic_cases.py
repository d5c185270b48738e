"""Known-answer tests of the logic bench's model cases."""

from pathlib import Path

import pytest

from nartune import logic_cases

LINEAR_LOG = Path(__file__).parent / "cases" / "bands_linear.log"
AMP_TABLE = Path(__file__).parent / "cases" / "amp_model_table.txt"
FREQUENCIES = 36


def swing_lines(swing_of=lambda code: 431.25 + 27.5 * code, trip=850.5):
    return "".join(f"swing_t{code}_mv = {swing_of(code)}\n" for code in range(32)) + f"trip_mv = {trip}\n"


def table_text(frequency_of):
    """Model output for frequency_of(code, VTUNE in V), in MHz, with the made-up table's swings."""
    return "".join(f"f_c{code}_v{tune}_mhz = {frequency_of(code, tune / 100)}\n"
                   for code in range(16) for tune in (30, 60, 90)) + swing_lines()


def test_linear_bands():
    # 2.4 GHz lies on code 5 at 0.6 V exactly, 120 MHz from either end of its band;
    # the swing passes the 850.5 mV trip between tail codes 15 and 16
    fields = logic_cases.case_line("model_tt", AMP_TABLE.read_text()).split()
    assert len(fields) == 84
    assert fields[:4] == ["model_tt", "5", "15", "850.500000"]
    assert float(fields[4]) == 431.25
    assert float(fields[4 + 31]) == 431.25 + 27.5 * 31
    assert float(fields[FREQUENCIES + 5]) == 2280.0
    assert float(fields[FREQUENCIES + 16 + 5]) == 2400.0
    assert float(fields[FREQUENCIES + 32 + 5]) == 2520.0
    assert float(fields[FREQUENCIES + 16]) == 2600.0


@pytest.mark.parametrize("trip, code", [(850.5, 15), (1701.0, 31), (425.25, 0), (843.75, 15), (843.74, 14)])
def test_tail_code_follows_the_trip(trip, code):
    text = LINEAR_LOG.read_text() + swing_lines(trip=trip)
    assert logic_cases.case_line("model_tt", text).split()[2] == str(code)


def test_swings_are_read_by_code():
    # given in reverse order, the swings still land on their own codes
    lines = swing_lines().splitlines()
    text = LINEAR_LOG.read_text() + "\n".join(reversed(lines)) + "\n"
    swings, trip = logic_cases.read_swings(text)
    assert swings[0] == 431.25 and swings[31] == 431.25 + 27.5 * 31 and trip == 850.5


def test_both_neighbours_when_readings_differ():
    # code 5 at 2410 MHz reads 96 or 97, code 6 at 2385 MHz reads 95 or 96
    text = table_text(lambda code, vtune: 2410 - 25 * (code - 5) + 400 * (vtune - 0.6))
    assert logic_cases.case_line("model_ss_cold", text).split()[1] == "56"


def test_codes_above_nine_in_hex():
    text = table_text(lambda code, vtune: 2400 - 40 * (code - 12) + 400 * (vtune - 0.6))
    assert logic_cases.case_line("model_ff_cold", text).split()[1] == "c"


def test_other_lines_are_ignored():
    text = "note: block runs done\n" + AMP_TABLE.read_text() + "pn_1mhz_dbc = -120\nswing_mv = 3\n"
    assert logic_cases.case_line("model_tt", text).split()[1] == "5"


# bad tables
def drop(text, name):
    return "".join(line + "\n" for line in text.splitlines() if not line.startswith(name + " "))


TABLE = AMP_TABLE.read_text()


@pytest.mark.parametrize("text, message", [
    ("", "48 frequencies missing"),
    (drop(TABLE, "f_c15_v90_mhz"), "code 15 at 0.9 V"),
    (TABLE.replace("f_c3_v60_mhz = 2480.0", "f_c3_v60_mhz = 24x0.0"), "unparsed"),
    (TABLE.replace("f_c3_v60_mhz = 2480.0", "f_c3_v60_mhz = -2480.0"), "not positive"),
    (TABLE.replace("f_c3_v90_mhz = 2600.0", "f_c3_v90_mhz = inf"), "not a finite"),
    (TABLE + "f_c3_v60_mhz = 2480.0\n", "more than once"),
    (LINEAR_LOG.read_text(), "32 swings missing, first tail code 0"),
    (drop(TABLE, "swing_t31_mv"), "1 swings missing, first tail code 31"),
    (drop(TABLE, "trip_mv"), "trip_mv is missing"),
    (TABLE + "swing_t7_mv = 600\n", "tail code 7 is given more than once"),
    (TABLE + "swing_t07_mv = 600\n", "tail code 7 is given more than once"),
    (TABLE + "trip_mv = 850.5\n", "trip_mv is given more than once"),
    (TABLE + "swing_t32_mv = 600\n", "beyond the last tail code"),
    (TABLE.replace("swing_t4_mv = 541.25", "swing_t4_mv = 54l.25"), "unparsed swing of tail code 4"),
    (TABLE.replace("swing_t4_mv = 541.25", "swing_t4_mv = nan"), "tail code 4 is not a finite"),
    (TABLE.replace("swing_t4_mv = 541.25", "swing_t4_mv = -541.25"), "tail code 4 is negative"),
    (TABLE.replace("trip_mv = 850.5", "trip_mv = inf"), "trip is not a finite"),
])
def test_bad_table(text, message):
    with pytest.raises(ValueError, match=message):
        logic_cases.case_line("model_tt", text)


def test_name_must_be_one_word():
    with pytest.raises(ValueError, match="one word"):
        logic_cases.case_line("model tt", TABLE)


def test_main_writes_one_case(tmp_path):
    output = tmp_path / "model_tt.txt"
    assert logic_cases.main([str(AMP_TABLE), "--corner", "tt", "--output", str(output)]) == 0
    lines = [line for line in output.read_text().splitlines() if not line.startswith("#")]
    assert len(lines) == 1 and lines[0].split()[:3] == ["model_tt", "5", "15"]


@pytest.mark.parametrize("content", [None, "f_c0_v30_mhz = 2480.0\n", LINEAR_LOG.read_text()])
def test_main_fails_on_missing_or_short_table(tmp_path, capsys, content):
    table = tmp_path / "table_tt.log"
    if content is not None:
        table.write_text(content)
    output = tmp_path / "model_tt.txt"
    assert logic_cases.main([str(table), "--corner", "tt", "--output", str(output)]) == 1
    assert "error:" in capsys.readouterr().err
    assert not output.exists()
