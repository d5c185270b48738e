"""Known-answer tests of the logic bench's model cases."""

from pathlib import Path

import pytest

from nartune import logic_cases

LINEAR_LOG = Path(__file__).parent / "cases" / "bands_linear.log"


def table_text(frequency_of):
    """Model output for frequency_of(code, VTUNE in V), in MHz."""
    return "".join(f"f_c{code}_v{tune}_mhz = {frequency_of(code, tune / 100)}\n"
                   for code in range(16) for tune in (30, 60, 90))


def test_linear_bands():
    # 2.4 GHz lies on code 5 at 0.6 V exactly, 120 MHz from either end of its band
    fields = logic_cases.case_line("model_tt", LINEAR_LOG.read_text()).split()
    assert len(fields) == 50
    assert fields[:2] == ["model_tt", "5"]
    assert float(fields[2 + 5]) == 2280.0
    assert float(fields[2 + 16 + 5]) == 2400.0
    assert float(fields[2 + 32 + 5]) == 2520.0
    assert float(fields[2 + 16]) == 2600.0


def test_both_neighbours_when_readings_differ():
    # code 5 at 2410 MHz reads 96 or 97, code 6 at 2385 MHz reads 95 or 96
    text = table_text(lambda code, vtune: 2410 - 25 * (code - 5) + 400 * (vtune - 0.6))
    assert logic_cases.case_line("model_ss_cold", text).split()[1] == "56"


def test_codes_above_nine_in_hex():
    text = table_text(lambda code, vtune: 2400 - 40 * (code - 12) + 400 * (vtune - 0.6))
    assert logic_cases.case_line("model_ff_cold", text).split()[1] == "c"


def test_other_lines_are_ignored():
    text = "note: block runs done\n" + LINEAR_LOG.read_text() + "pn_1mhz_dbc = -120\n"
    assert logic_cases.case_line("model_tt", text).split()[1] == "5"


# bad tables
def drop(text, name):
    return "".join(line + "\n" for line in text.splitlines() if not line.startswith(name + " "))


@pytest.mark.parametrize("text, message", [
    ("", "48 frequencies missing"),
    (drop(LINEAR_LOG.read_text(), "f_c15_v90_mhz"), "code 15 at 0.9 V"),
    (LINEAR_LOG.read_text().replace("f_c3_v60_mhz = 2480.0", "f_c3_v60_mhz = 24x0.0"), "unparsed"),
    (LINEAR_LOG.read_text().replace("f_c3_v60_mhz = 2480.0", "f_c3_v60_mhz = -2480.0"), "not positive"),
    (LINEAR_LOG.read_text().replace("f_c3_v90_mhz = 2600.0", "f_c3_v90_mhz = inf"), "not a finite"),
    (LINEAR_LOG.read_text() + "f_c3_v60_mhz = 2480.0\n", "more than once"),
])
def test_bad_table(text, message):
    with pytest.raises(ValueError, match=message):
        logic_cases.case_line("model_tt", text)


def test_name_must_be_one_word():
    with pytest.raises(ValueError, match="one word"):
        logic_cases.case_line("model tt", LINEAR_LOG.read_text())


def test_main_writes_one_case(tmp_path):
    output = tmp_path / "model_tt.txt"
    assert logic_cases.main([str(LINEAR_LOG), "--corner", "tt", "--output", str(output)]) == 0
    lines = [line for line in output.read_text().splitlines() if not line.startswith("#")]
    assert len(lines) == 1 and lines[0].split()[:2] == ["model_tt", "5"]


@pytest.mark.parametrize("content", [None, "f_c0_v30_mhz = 2480.0\n"])
def test_main_fails_on_missing_or_short_table(tmp_path, capsys, content):
    table = tmp_path / "table_tt.log"
    if content is not None:
        table.write_text(content)
    output = tmp_path / "model_tt.txt"
    assert logic_cases.main([str(table), "--corner", "tt", "--output", str(output)]) == 1
    assert "error:" in capsys.readouterr().err
    assert not output.exists()
