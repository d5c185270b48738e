"""Tank figures from a differential AC impedance sweep across TANKP and TANKN."""

import math
from dataclasses import dataclass

import numpy as np

from nartune.measure import read_columns


@dataclass
class Resonance:
    frequency: float
    capacitance: float
    conductance: float
    q: float


def read_impedance(path):
    """Read `wrdata` output of one complex vector: columns frequency, real, imaginary."""
    table = read_columns(path)
    if table.shape[1] != 3:
        raise ValueError(f"{path}: {table.shape[1]} columns, expected frequency, real and imaginary")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency is not strictly increasing")
    return frequency, table[:, 1] + 1j * table[:, 2]


def resonance(frequency, impedance, near=None):
    """Resonance of a parallel tank from its impedance Z(f).

    With Y = 1/Z = G + jB, the resonance is where B rises through zero. For a parallel
    LC, B = wC - 1/(wL), so dB/dw = 2C at resonance and the loaded capacitance is taken
    as (dB/dw)/2. G at resonance is the net conductance (negative when the active part
    gives more than the tank loses), and Q = w0 C / |G|.

    When B rises through zero more than once, `near` picks the crossing closest to it,
    otherwise the lowest one is taken.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape:
        raise ValueError("frequency and impedance must be one-dimensional and of equal length")
    if frequency.size < 3:
        raise ValueError(f"{frequency.size} frequency points, at least 3 needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ValueError("impedance sweep holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not strictly increasing")
    if np.any(impedance == 0):
        raise ValueError("impedance is zero at some frequency")

    omega = 2 * math.pi * frequency
    admittance = 1 / impedance
    susceptance = admittance.imag

    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size == 0:
        raise ValueError(f"Im(Y) never rises through zero between {frequency[0]:g} and {frequency[-1]:g} Hz")
    if near is None:
        index = rising[0]
    else:
        index = rising[np.argmin(np.abs(frequency[rising] - near))]

    # local quadratic through up to two points each side keeps a coarse sweep accurate
    low = max(index - 1, 0)
    high = min(index + 3, omega.size)
    scale = omega[index]
    coefficients = np.polyfit(omega[low:high] / scale, susceptance[low:high], min(2, high - low - 1))
    roots = np.roots(coefficients)
    inside = [root.real for root in roots
              if abs(root.imag) < 1e-9 and omega[index] <= root.real * scale <= omega[index + 1]]
    if inside:
        omega0 = inside[0] * scale
    else:
        fraction = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
        omega0 = omega[index] + fraction * (omega[index + 1] - omega[index])
    slope = np.polyval(np.polyder(coefficients), omega0 / scale) / scale

    capacitance = slope / 2
    conductance = float(np.interp(omega0, omega, admittance.real))
    q = omega0 * capacitance / abs(conductance) if conductance != 0 else math.inf
    return Resonance(frequency=float(omega0 / (2 * math.pi)), capacitance=float(capacitance),
                     conductance=conductance, q=float(q))
