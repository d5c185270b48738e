import json
import math
from dataclasses import asdict, replace

import numpy as np
import pytest

from nartune import agree, blocks, model


def flat_parameters(**changes):
    """An LC tank with a flat varactor, so that hand arithmetic gives its frequency."""
    volts = tuple(np.linspace(-1.0, 2.0, 31))
    tunes = tuple(np.linspace(0.0, 1.2, 13))
    values = dict(
        corner="tt", temperature_c=27.0, supply_v=1.2,
        inductance_h=2e-9, coil_capacitance_f=0.0, coil_conductance_s=3e-3,
        core_capacitance_f=0.2e-12, core_conductance_s=-13e-3, tail_a=5.6e-3,
        bank_capacitance_f=1.0e-12, bank_conductance_s=0.2e-3,
        unit_capacitance_f=(60e-15, 60e-15, 60e-15, 60e-15), unit_conductance_s=(10e-6, 10e-6, 10e-6, 10e-6),
        buffer_capacitance_f=0.05e-12, buffer_conductance_s=0.0, wire_capacitance_f=0.05e-12,
        cv_volts=volts, cv_capacitance_f=tuple(1.8e-12 for _ in volts),
        varactor_vtune=tunes, varactor_gate_dc_v=tuple(0.9 for _ in tunes),
        varactor_channel_v=tunes, varactor_conductance_s=tuple(0.1e-3 for _ in tunes),
        gate_ratio=tuple(0.95 for _ in tunes),
        tail_currents_a=tuple(2.4e-3 + 0.18e-3 * code for code in range(32)), swing_tail=12, trip_v=0.9,
        swing_codes=(0, 15), swing_tunes=(0.3, 0.6, 0.9), swing_v=(1.0, 0.8, 1.0, 0.8, 1.0, 0.8),
        supply_a=(7e-3, 7e-3),
    )
    values.update(changes)
    p = model.Parameters(**values)
    if "trip_v" in changes:
        return p
    # the trip at code 8's swing at the runs' tail code, so that the search keeps that code
    return replace(p, trip_v=model.swing_at_runs(p, 8, 0.6))


# Leeson and the control's frequency noise, worked by hand
def test_leeson_hand_case():
    # 2 F k T / P = 2 * 2 * 1.380649e-23 * 300 / 1e-3 = 1.6567788e-17
    # (f0 / (2 Q df))^2 = (2.4e9 / 2e7)^2 = 14400, so L = 1.6567788e-17 * 14401 = 2.385927e-13
    assert model.leeson(1e6, 2.4e9, 10, 1e-3, 2, 0, 300) == pytest.approx(-126.2235, abs=1e-3)


def test_leeson_flicker_corner_at_the_offset_adds_3_db():
    white = model.leeson(1e6, 2.4e9, 10, 1e-3, 2, 0, 300)
    assert model.leeson(1e6, 2.4e9, 10, 1e-3, 2, 1e6, 300) - white == pytest.approx(3.0103, abs=1e-3)


def test_leeson_falls_20_db_a_decade_inside_the_resonator():
    near = model.leeson(1e5, 2.4e9, 10, 1e-3, 2, 0, 300)
    far = model.leeson(1e6, 2.4e9, 10, 1e-3, 2, 0, 300)
    assert near - far == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("argument", [0, -1e-3, math.nan])
def test_leeson_rejects_a_bad_signal_power(argument):
    with pytest.raises(ValueError, match="signal power"):
        model.leeson(1e6, 2.4e9, 10, argument, 2, 0, 300)


def test_frequency_noise_hand_case():
    # (100 MHz/V)^2 * 1e-18 V^2/Hz / (2 * (1 MHz)^2) = 5e-15
    assert model.frequency_noise(1e6, 100e6, 1e-18) == pytest.approx(5e-15)


# frequency of an LC case worked by hand
def test_frequency_of_code_0():
    # C = 0.2 + 1.0 + 0.05 + 0.05 pF and the pair's 1.8 pF in series, 0.9 pF: 2.2 pF in all
    # f = 1 / (2 pi sqrt(2 nH * 2.2 pF)) = 2.39937 GHz
    assert model.frequency(flat_parameters(), 0, 0.6) == pytest.approx(2.39937e9, rel=1e-5)


def test_frequency_of_code_5_adds_five_units():
    # 2.2 pF + 5 * 60 fF = 2.5 pF, f = 1 / (2 pi sqrt(2 nH * 2.5 pF)) = 2.25079 GHz
    assert model.frequency(flat_parameters(), 5, 0.6) == pytest.approx(2.25079e9, rel=1e-5)


def test_bank_weights_each_bit_by_its_own_unit():
    p = flat_parameters(unit_capacitance_f=(10e-15, 20e-15, 30e-15, 40e-15))
    # code 9 is bit 0 (1 unit of 10 fF) and bit 3 (8 units of 40 fF)
    assert model.bank_capacitance(p, 9) - model.bank_capacitance(p, 0) == pytest.approx(330e-15)
    assert model.bank_capacitance(p, 6) - model.bank_capacitance(p, 0) == pytest.approx(160e-15)


@pytest.mark.parametrize("code", [-1, 16, 2.5])
def test_bank_rejects_a_code_outside_the_band(code):
    with pytest.raises(ValueError, match="band code"):
        model.bank_capacitance(flat_parameters(), code)


# the swing spreads the C-V curve: C(V) = a V^2 gives a (V0^2 + A^2 / 4)
def test_varactor_spread_of_a_square_law():
    volts = np.linspace(-1.0, 2.0, 3001)
    p = flat_parameters(cv_volts=tuple(volts), cv_capacitance_f=tuple(1e-12 * volts**2),
                        gate_ratio=tuple(1.0 for _ in range(13)))
    # V0 = 0.9 - 0.6 = 0.3 V, gate swing 0.8 V peak from a 1.6 V differential swing
    expected = 1e-12 * (0.3**2 + 0.8**2 / 4) / 2
    assert model.varactor_capacitance(p, 0.6, 1.6) == pytest.approx(expected, rel=1e-4)


def test_varactor_swing_beyond_the_curve_fails():
    with pytest.raises(ValueError, match="outside the C-V curve"):
        model.varactor_capacitance(flat_parameters(), 0.6, 5.0)


def test_swing_follows_the_tank_resistance_between_the_runs():
    p = flat_parameters()
    assert model.tail_code(p) == 12
    assert model.swing(p, 0, 0.6) == pytest.approx(1.0)
    assert model.swing(p, 15, 0.6) == pytest.approx(0.8)
    assert 0.8 < model.swing(p, 7, 0.6) < 1.0


def test_swing_scales_with_the_tail_current():
    # 2.4 + 0.18 * 24 = 6.72 mA against 2.4 + 0.18 * 12 = 4.56 mA at the runs
    p = flat_parameters()
    assert model.swing_at_tail(p, 0, 0.6, 24) == pytest.approx(1.0 * 6.72 / 4.56)
    assert model.swing_at_tail(p, 15, 0.6, 0) == pytest.approx(0.8 * 2.4 / 4.56)


def test_swing_interpolates_between_the_runs_vtunes():
    p = flat_parameters(swing_v=(1.2, 0.9, 1.0, 0.8, 0.6, 0.5))
    assert model.swing_at_runs(p, 0, 0.3) == pytest.approx(1.2)
    assert model.swing_at_runs(p, 0, 0.45) == pytest.approx(1.1)
    assert model.swing_at_runs(p, 15, 0.75) == pytest.approx(0.65)
    assert model.swing_at_runs(p, 15, 0.2) == pytest.approx(0.9)


def test_tail_code_follows_the_trip():
    # code 8's swing at tail 20 is s8 * (2.4 + 3.6) / 4.56, so a trip there keeps code 20
    p = flat_parameters()
    at_twenty = model.swing_at_tail(p, 8, 0.6, 20)
    assert model.tail_code(replace(p, trip_v=at_twenty)) == 20
    assert model.tail_code(replace(p, trip_v=at_twenty * 0.999)) == 19
    assert model.tail_code(replace(p, trip_v=0.01)) == 0
    assert model.tail_code(replace(p, trip_v=10.0)) == 31


@pytest.mark.parametrize("tail", [-1, 32, 2.5])
def test_swing_rejects_a_tail_code_outside_the_range(tail):
    with pytest.raises(ValueError, match="tail code"):
        model.swing_at_tail(flat_parameters(), 0, 0.6, tail)


def test_falling_tail_currents_fail():
    with pytest.raises(ValueError, match="tail current"):
        flat_parameters(tail_currents_a=tuple(8e-3 - 0.18e-3 * code for code in range(32)))


def test_ragged_swing_table_fails():
    with pytest.raises(ValueError, match="one value for each code"):
        flat_parameters(swing_v=(1.0, 0.8, 1.0, 0.8))


def test_table_lines_carry_the_swing_and_trip():
    p = flat_parameters()
    lines = model.table_lines(p)
    assert sum(line.startswith("swing_t") for line in lines) == 32
    assert f"trip_mv = {1e3 * p.trip_v:.6g}" in lines
    assert f"swing_t12_mv = {1e3 * p.trip_v:.6g}" in lines


def test_vtune_at_finds_the_target():
    volts = tuple(np.linspace(-1.0, 2.0, 31))
    p = flat_parameters(cv_volts=volts, cv_capacitance_f=tuple(1.8e-12 * (0.8 + 0.5 * v) for v in volts))
    code = model.calibrated_code(p)
    vtune = model.vtune_at(p, code)
    assert model.frequency(p, code, vtune) == pytest.approx(2.4e9, rel=1e-6)


# parameters: missing, garbled or unknown
def test_parameters_round_trip(tmp_path):
    p = flat_parameters()
    p.save(tmp_path / "parameters.json")
    assert model.Parameters.load(tmp_path / "parameters.json") == p


def test_missing_parameter_is_named(tmp_path):
    data = asdict(flat_parameters())
    del data["inductance_h"]
    (tmp_path / "p.json").write_text(json.dumps(data))
    with pytest.raises(ValueError, match="missing parameter inductance_h"):
        model.Parameters.load(tmp_path / "p.json")


def test_unknown_parameter_is_named():
    data = asdict(flat_parameters())
    data["inductance"] = 2e-9
    with pytest.raises(ValueError, match="unknown parameter inductance"):
        model.Parameters.from_dict(data)


@pytest.mark.parametrize("value", ["2n", math.nan, None, True])
def test_garbled_parameter_fails(value):
    with pytest.raises(ValueError, match="inductance_h"):
        flat_parameters(inductance_h=value)


def test_garbled_parameter_file_fails(tmp_path):
    (tmp_path / "p.json").write_text("inductance_h = 2n\n")
    with pytest.raises(ValueError, match="not a parameter file"):
        model.Parameters.load(tmp_path / "p.json")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        model.Parameters.load(tmp_path / "absent.json")


def test_ragged_varactor_sweep_fails():
    with pytest.raises(ValueError, match="ragged"):
        flat_parameters(gate_ratio=(0.95, 0.95))


def test_silent_tank_fails():
    with pytest.raises(ValueError, match="does not swing"):
        flat_parameters(swing_v=(1.0, 0.8, 1.0, 0.0, 1.0, 0.8))


# block-run readers
def test_coil_fit_recovers_a_known_coil():
    frequency = np.linspace(1.8e9, 3.0e9, 41)
    omega = 2 * math.pi * frequency
    admittance = 1 / (3.0 + 1j * omega * 2e-9) + 1j * omega * 20e-15
    inductance, capacitance = blocks.coil_fit(frequency, admittance)
    assert inductance == pytest.approx(2e-9, rel=1e-4)
    assert capacitance == pytest.approx(20e-15, rel=1e-2)


def test_admittance_at_a_frequency():
    frequency = np.array([2.0e9, 2.4e9, 2.8e9])
    admittance = 1e-3 + 1j * 2 * math.pi * frequency * 1e-12
    conductance, capacitance = blocks.at(frequency, admittance, 2.2e9)
    assert conductance == pytest.approx(1e-3)
    assert capacitance == pytest.approx(1e-12)
    with pytest.raises(ValueError, match="outside the sweep"):
        blocks.at(frequency, admittance, 3.0e9)


def test_flicker_corner_of_a_known_spectrum():
    frequency = np.logspace(3, 8, 51)
    density = np.sqrt(1e-22 * (1 + 2e6 / frequency))
    assert blocks.flicker_corner(frequency, density) == pytest.approx(2e6, rel=1e-6)


def test_density_between_sweep_points():
    frequency = np.array([1e6, 1e7])
    density = np.array([1e-9, 1e-10])
    assert blocks.density_at(frequency, density, 10 ** 6.5) == pytest.approx(1e-19, rel=1e-9)


def test_garbled_spectrum_fails(tmp_path):
    (tmp_path / "noise.dat").write_text("1e3 1e-9\n1e4 nan-ish\n")
    with pytest.raises(ValueError, match="not numeric"):
        blocks.read_spectrum(tmp_path / "noise.dat")


def test_wire_loads_of_the_top_level():
    # 40 fF, four bank taps of 10 fF and the varactor's 10 fF on each side, half across the tank
    assert blocks.wire_capacitance() == pytest.approx(45e-15)


def test_log_rows_must_be_whole():
    with pytest.raises(ValueError, match="expected 3"):
        blocks.lines("cv_dc 0.3 0.9\n", "cv_dc", 3)
    with pytest.raises(ValueError, match="no cv_dc lines"):
        blocks.lines("nothing here\n", "cv_dc", 3)


def test_whole_ip_log_needs_every_code():
    log = "\n".join(f"whole_hz {code} 2.4e9" for code in range(15))
    with pytest.raises(ValueError, match="not 0 to 15"):
        agree.simulated(log)


def test_agreement_errors_in_both_directions():
    p = flat_parameters()
    exact = model.frequency(p, 0, 0.6)
    differences = agree.errors(p, {0: exact * 1.01, 1: model.frequency(p, 1, 0.6) * 0.98})
    assert differences[0] == pytest.approx(100 * (1 / 1.01 - 1))
    assert differences[1] == pytest.approx(100 * (1 / 0.98 - 1))


def test_table_names_match_the_range_bench():
    lines = model.table_lines(flat_parameters())
    assert len([line for line in lines if line.startswith("f_c")]) == 48
    assert len(lines) == 48 + 32 + 1
    assert lines[0].startswith("f_c0_v30_mhz = ")
    assert replace(flat_parameters(), corner="ss_hot").corner == "ss_hot"
