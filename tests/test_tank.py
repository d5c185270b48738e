import math
from pathlib import Path

import numpy as np
import pytest

from nartune import spice, tank

CASES = Path(__file__).parent / "cases"

# hand answers for L = 2 nH, C = 2.2 pF, R = 240 ohm
INDUCTANCE = 2e-9
CAPACITANCE = 2.2e-12
RESISTANCE = 240.0
F0 = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))  # 2.3993 GHz
Q_PASSIVE = RESISTANCE * 2 * math.pi * F0 * CAPACITANCE       # 7.96
G_ACTIVE = 1 / RESISTANCE - 5e-3                               # -0.833 mS


def parallel_impedance(frequency, conductance):
    omega = 2 * math.pi * frequency
    return 1 / (conductance + 1j * omega * CAPACITANCE + 1 / (1j * omega * INDUCTANCE))


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tank") / "run"
    deck = spice.Deck(text=(CASES / "tank_parallel_rlc.sp").read_text(), corner=None, kit=None,
                      figures=("tank_done",))
    spice.run_deck(deck, folder)
    return {name: tank.read_impedance(folder / f"tank_{name}.txt") for name in ("passive", "active")}


def test_passive_tank_from_ngspice(sweeps):
    result = tank.resonance(*sweeps["passive"])
    assert result.frequency == pytest.approx(F0, rel=1e-4)
    assert result.capacitance == pytest.approx(CAPACITANCE, rel=1e-3)
    assert result.conductance == pytest.approx(1 / RESISTANCE, rel=1e-3)
    assert result.q == pytest.approx(Q_PASSIVE, rel=2e-3)


def test_negative_conductance_from_ngspice(sweeps):
    result = tank.resonance(*sweeps["active"])
    assert result.frequency == pytest.approx(F0, rel=1e-4)
    assert result.capacitance == pytest.approx(CAPACITANCE, rel=1e-3)
    assert result.conductance == pytest.approx(G_ACTIVE, rel=1e-3)
    assert result.conductance < 0


def test_coarse_sweep_is_still_accurate():
    # 100 MHz steps, resonance between points
    frequency = np.arange(1.5e9, 3.5e9, 100e6)
    result = tank.resonance(frequency, parallel_impedance(frequency, 1 / RESISTANCE))
    assert result.frequency == pytest.approx(F0, rel=1e-3)
    assert result.capacitance == pytest.approx(CAPACITANCE, rel=1e-2)


def test_picks_crossing_near_a_frequency():
    # a second tank in series puts another parallel resonance near 3.4 GHz
    frequency = np.linspace(1.5e9, 4.5e9, 601)
    omega = 2 * math.pi * frequency
    second = 1 / (1 / 300 + 1j * omega * 1e-12 + 1 / (1j * omega * 2.2e-9))
    impedance = parallel_impedance(frequency, 1 / RESISTANCE) + second
    low = tank.resonance(frequency, impedance)
    high = tank.resonance(frequency, impedance, near=3.5e9)
    assert low.frequency < 3.0e9 < high.frequency


def test_no_resonance_raises():
    frequency = np.linspace(1e9, 3e9, 50)
    capacitor = 1 / (1j * 2 * math.pi * frequency * 1e-12)
    with pytest.raises(ValueError, match="never rises through zero"):
        tank.resonance(frequency, capacitor)


def test_bad_sweeps_raise(tmp_path):
    frequency = np.linspace(2e9, 3e9, 11)
    impedance = parallel_impedance(frequency, 1 / RESISTANCE)
    broken = impedance.copy()
    broken[4] = complex("nan")
    with pytest.raises(ValueError, match="NaN"):
        tank.resonance(frequency, broken)
    with pytest.raises(ValueError, match="increasing"):
        tank.resonance(frequency[::-1], impedance)
    with pytest.raises(ValueError, match="equal length"):
        tank.resonance(frequency, impedance[:-1])
    with pytest.raises(ValueError, match="not found"):
        tank.read_impedance(tmp_path / "tank_missing.txt")

    two_columns = tmp_path / "tank_real_only.txt"
    two_columns.write_text("2e9 1.0\n3e9 2.0\n")
    with pytest.raises(ValueError, match="expected frequency, real and imaginary"):
        tank.read_impedance(two_columns)
