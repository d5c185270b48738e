"""Drift bench helpers and the sizing script's cell rewriting."""

import math

import pytest

from nartune import drift, sizing

HEADER = ".lib models.lib mos_ss\n.temp 125\n.param vdd=1.08\n"


def test_margin_is_the_nearer_edge():
    assert drift.margin(2300.0, 2450.0) == pytest.approx(50.0)
    assert drift.margin(2350.0, 2600.0) == pytest.approx(50.0)
    assert drift.margin(2420.0, 2600.0) == pytest.approx(-20.0)
    assert drift.margin(2200.0, 2390.0) == pytest.approx(-10.0)


def test_temperature_line_is_replaced():
    text = drift.with_temperature(HEADER, -40)
    assert ".temp -40\n" in text and ".temp 125" not in text
    assert ".param vdd=1.08" in text


def test_header_without_one_temperature_fails():
    with pytest.raises(ValueError):
        drift.with_temperature(".lib models.lib mos_ss\n", 27)
    with pytest.raises(ValueError):
        drift.with_temperature(HEADER + ".temp 27\n", 27)


def test_resize_touches_one_instance_only():
    text = ("XM1 A B C D sg13_lv_nmos w=10u l=0.13u ng=5   ; pair\n"
            "XM10 A B C D sg13_lv_nmos w=3u l=0.5u ng=1\n")
    result = sizing.resize(text, "XM1", "w=20u l=0.13u ng=10")
    assert result.splitlines()[0] == "XM1 A B C D sg13_lv_nmos w=20u l=0.13u ng=10   ; pair"
    assert result.splitlines()[1] == "XM10 A B C D sg13_lv_nmos w=3u l=0.5u ng=1"


def test_resize_refuses_an_ambiguous_or_missing_prefix():
    text = "XC1 A B cap_cmim w=1u l=1u\nXC1 C D cap_cmim w=1u l=1u\n"
    with pytest.raises(ValueError):
        sizing.resize(text, "XC1", "w=2u l=2u")
    with pytest.raises(ValueError):
        sizing.resize(text, "XC9", "w=2u l=2u")


def test_flat_capacitance_gives_its_own_frequency():
    frequency = 1 / (2 * math.pi * math.sqrt(sizing.COIL_H * 2.2e-12))
    figures = {f"f_c5_v{sizing.tune_tag(tune)}": frequency for tune in sizing.SWEEP}
    assert sizing.effective_frequency(figures, 5, 0.6) == pytest.approx(frequency, rel=1e-9)


def test_swing_averages_a_step_in_capacitance():
    # C steps from 2.0 to 2.4 pF at 0.6 V; at 0.6 V the four points split evenly across the step
    figures = {}
    for tune in sizing.SWEEP:
        capacitance = 2.4e-12 if tune < 0.6 else 2.0e-12
        figures[f"f_c5_v{sizing.tune_tag(tune)}"] = 1 / (2 * math.pi * math.sqrt(sizing.COIL_H * capacitance))
    middle = sizing.effective_frequency(figures, 5, 0.6 - 1e-6)
    expected = 1 / (2 * math.pi * math.sqrt(sizing.COIL_H * 2.2e-12))
    assert middle == pytest.approx(expected, rel=0.01)
    assert sizing.effective_frequency(figures, 5, 0.1) < middle < sizing.effective_frequency(figures, 5, 1.1)
