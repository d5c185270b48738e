"""Band coverage figures against hand-worked logs."""

import pytest

from nartune import bands

CASES = "tests/cases"


def linear_log(step=40.0, below=120.0, above=120.0):
    lines = []
    for code in range(16):
        middle = 2600 - step * code
        lines += [f"f_c{code}_v30_mhz = {middle - below}", f"f_c{code}_v60_mhz = {middle}",
                  f"f_c{code}_v90_mhz = {middle + above}", f"amp_c{code}_v30_mv = {800 - 10 * code}"]
    return "\n".join(lines)


def test_linear_bands_from_case_file():
    text = open(f"{CASES}/bands_linear.log").read()
    result = bands.figures(bands.read_frequencies(text))
    # band c spans 2480 - 40c to 2720 - 40c; c + 1 reaches 2680 - 40c, so 200 MHz = 5 steps of overlap
    assert result["overlap_steps"] == pytest.approx(5.0)
    assert result["fine_steps"] == pytest.approx(6.0)
    assert result["f_low_ghz"] == pytest.approx(1.880)
    assert result["f_high_ghz"] == pytest.approx(2.720)
    assert bands.least_amplitude(text) == pytest.approx(650)


def test_unequal_halves_in_both_orders():
    low_heavy = bands.figures(bands.read_frequencies(linear_log(below=160, above=80)))
    high_heavy = bands.figures(bands.read_frequencies(linear_log(below=80, above=160)))
    assert low_heavy["lower_half_steps"] == pytest.approx(4.0)
    assert low_heavy["upper_half_steps"] == pytest.approx(2.0)
    assert high_heavy["lower_half_steps"] == pytest.approx(2.0)
    assert high_heavy["upper_half_steps"] == pytest.approx(4.0)


def test_worst_band_is_picked_wherever_it_lies():
    for weak in (0, 7, 15):
        frequency = bands.read_frequencies(linear_log())
        frequency[(weak, 90)] -= 80   # this band's fine span falls by two steps
        assert bands.figures(frequency)["fine_steps"] == pytest.approx(4.0)


def test_factor_of_two_in_step_is_seen():
    narrow = bands.figures(bands.read_frequencies(linear_log(step=20)))
    assert narrow["fine_steps"] == pytest.approx(12.0)


def test_missing_frequency_raises():
    text = "\n".join(line for line in linear_log().splitlines() if not line.startswith("f_c9_v60"))
    with pytest.raises(ValueError, match="missing"):
        bands.read_frequencies(text)


def test_garbled_frequency_raises():
    text = linear_log().replace("f_c3_v30_mhz = 2360.0", "f_c3_v30_mhz = 2.3.6")
    with pytest.raises(ValueError, match="unparsed"):
        bands.read_frequencies(text)


def test_codes_out_of_order_raise():
    frequency = bands.read_frequencies(linear_log())
    frequency[(6, 60)] = frequency[(5, 60)] + 1
    with pytest.raises(ValueError, match="not in order"):
        bands.figures(frequency)


def test_missing_log_fails(tmp_path):
    assert bands.main([str(tmp_path)]) == 2
