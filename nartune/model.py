"""Nartune model: frequency against code and VTUNE, temperature drift and Leeson phase noise.

Every parameter comes from the block runs of nartune.blocks at one corner. The varactor
is the one block whose swing matters, so its C-V curve is spread over the gate's swing
(the fundamental's share of the charge), and every other block enters at its small-signal
value at the operating point.
"""

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from nartune import search

BOLTZMANN = 1.380649e-23
CODES = 16
TAIL_CODES = 32
TARGET_HZ = 2.4e9
OFFSETS = ((1e4, "10khz"), (3e4, "30khz"), (1e5, "100khz"), (3e5, "300khz"), (3e6, "3mhz"), (1e7, "10mhz"),
           (3e7, "30mhz"), (1e8, "100mhz"))


@dataclass(frozen=True)
class Parameters:
    """The model's parameters at one corner, SI units."""
    corner: str
    temperature_c: float
    supply_v: float
    # coil: series L and R with a shunt C across its ends
    inductance_h: float
    coil_capacitance_f: float
    coil_conductance_s: float
    # core across the tank at its operating point, tail on
    core_capacitance_f: float
    core_conductance_s: float
    tail_a: float
    # tail current at every tail code, the code of the swing runs, and the detector's trip
    # as a differential peak swing
    tail_currents_a: tuple
    swing_tail: int
    trip_v: float
    # bank: all units off, then the step of one unit turned on, for each bit
    bank_capacitance_f: float
    bank_conductance_s: float
    unit_capacitance_f: tuple
    unit_conductance_s: tuple
    # buffer with its loads and the detector, and the wire loads of the top level
    buffer_capacitance_f: float
    buffer_conductance_s: float
    wire_capacitance_f: float
    # varactor pair: C-V of one side against gate-to-channel voltage, and its loss and
    # gate share of the tank swing against VTUNE
    cv_volts: tuple
    cv_capacitance_f: tuple
    varactor_vtune: tuple
    varactor_gate_dc_v: tuple
    varactor_channel_v: tuple
    varactor_conductance_s: tuple
    gate_ratio: tuple
    # tank swing (differential peak) at codes 0 and 15 for each of the swing VTUNEs, code
    # fastest, at the tail code swing_tail; supply current at the two codes at 0.6 V
    swing_codes: tuple
    swing_tunes: tuple
    swing_v: tuple
    supply_a: tuple

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "corner":
                if not isinstance(value, str) or not value:
                    raise ValueError("parameter corner must be a corner's name")
                continue
            values = value if isinstance(value, tuple) else (value,)
            if not values:
                raise ValueError(f"parameter {item.name} is empty")
            for number in values:
                if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                    raise ValueError(f"parameter {item.name} holds {number!r}, not a finite number")
        if len(self.unit_capacitance_f) != 4 or len(self.unit_conductance_s) != 4:
            raise ValueError("the bank needs one unit step for each of its 4 bits")
        if len(self.cv_volts) != len(self.cv_capacitance_f) or len(self.cv_volts) < 3:
            raise ValueError("the C-V curve needs at least 3 points of voltage and capacitance")
        if np.any(np.diff(self.cv_volts) <= 0):
            raise ValueError("the C-V curve's voltages must rise")
        sweep = (self.varactor_vtune, self.varactor_gate_dc_v, self.varactor_channel_v,
                 self.varactor_conductance_s, self.gate_ratio)
        if len({len(values) for values in sweep}) != 1 or np.any(np.diff(self.varactor_vtune) <= 0):
            raise ValueError("the varactor's VTUNE sweep is ragged or does not rise")
        if len(self.swing_codes) != 2 or len(self.supply_a) != 2:
            raise ValueError("the swing is taken at exactly two codes")
        if len(self.swing_tunes) < 2 or np.any(np.diff(self.swing_tunes) <= 0):
            raise ValueError("the swing needs at least two rising VTUNEs")
        if len(self.swing_v) != 2 * len(self.swing_tunes):
            raise ValueError("the swing needs one value for each code at each of its VTUNEs")
        if len(self.tail_currents_a) != TAIL_CODES or np.any(np.diff(self.tail_currents_a) <= 0):
            raise ValueError(f"the tail current needs {TAIL_CODES} values rising with the code")
        if int(self.swing_tail) != self.swing_tail or not 0 <= self.swing_tail < TAIL_CODES:
            raise ValueError(f"the swing runs' tail code {self.swing_tail!r} is not a code from 0 to {TAIL_CODES - 1}")
        positive = ("inductance_h", "tail_a", "bank_capacitance_f", "buffer_capacitance_f", "trip_v")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError(f"parameter {name} must be positive")
        if min(self.swing_v) <= 0:
            raise ValueError("the tank does not swing at one of the swing codes")

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path}: parameter file not found")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not a parameter file ({error})") from None
        return cls.from_dict(data, str(path))

    @classmethod
    def from_dict(cls, data, source="parameters"):
        if not isinstance(data, dict):
            raise ValueError(f"{source}: expected a table of parameters")
        names = {item.name for item in fields(cls)}
        missing = sorted(names - set(data))
        unknown = sorted(set(data) - names)
        if missing:
            raise ValueError(f"{source}: missing parameter {', '.join(missing)}")
        if unknown:
            raise ValueError(f"{source}: unknown parameter {', '.join(unknown)}")
        values = {name: tuple(value) if isinstance(value, list) else value for name, value in data.items()}
        return cls(**values)


def bits(code):
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"code {code!r} is not a band code from 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(4)]


def bank_capacitance(p, code):
    """All units off, plus each on bit's units times its unit step."""
    return p.bank_capacitance_f + sum(b * 2**k * p.unit_capacitance_f[k] for k, b in enumerate(bits(code)))


def bank_conductance(p, code):
    return p.bank_conductance_s + sum(b * 2**k * p.unit_conductance_s[k] for k, b in enumerate(bits(code)))


def _interpolate(p, values, vtune):
    if not p.varactor_vtune[0] <= vtune <= p.varactor_vtune[-1]:
        raise ValueError(f"VTUNE {vtune:g} V is outside the varactor sweep")
    return float(np.interp(vtune, p.varactor_vtune, values))


def varactor_conductance(p, vtune):
    return _interpolate(p, p.varactor_conductance_s, vtune)


def tank_conductance(p, code, vtune):
    """Loss across the tank, the core's own output conductance included."""
    return (p.coil_conductance_s + bank_conductance(p, code) + varactor_conductance(p, vtune)
            + p.buffer_conductance_s + max(p.core_conductance_s, 0.0))


def swing_at_runs(p, code, vtune):
    """Differential peak swing at the swing runs' tail code, linear in the tank's parallel resistance.

    At each VTUNE of the runs the codes 0 and 15 set a line in R, so the onset of voltage
    limiting at the fast corner is taken in, and between those VTUNEs the lines' swings are
    interpolated. Beyond the runs' VTUNEs the end values hold.
    """
    here = 1 / tank_conductance(p, code, vtune)
    values = []
    for index, tune in enumerate(p.swing_tunes):
        low, high = p.swing_v[2 * index], p.swing_v[2 * index + 1]
        resistance = [1 / tank_conductance(p, code_run, tune) for code_run in p.swing_codes]
        slope = (high - low) / (resistance[1] - resistance[0])
        values.append(low + slope * (here - resistance[0]))
    return float(np.interp(vtune, p.swing_tunes, values))


def swing_at_tail(p, code, vtune, tail):
    """Swing at a tail code, linear in the tail current: A = A_run I(tail) / I(run)."""
    if int(tail) != tail or not 0 <= tail < TAIL_CODES:
        raise ValueError(f"tail code {tail!r} is not a code from 0 to {TAIL_CODES - 1}")
    ratio = p.tail_currents_a[tail] / p.tail_currents_a[p.swing_tail]
    return swing_at_runs(p, code, vtune) * ratio


def tail_code(p):
    """The tail code that the amplitude search finds: code 8 at 0.6 V against the detector's trip."""
    return search.amplitude_search(lambda tail: swing_at_tail(p, 8, 0.6, tail) > p.trip_v).code


def swing(p, code, vtune):
    """Differential peak swing at the tail code that the search finds."""
    return swing_at_tail(p, code, vtune, tail_code(p))


def varactor_capacitance(p, vtune, amplitude):
    """Differential capacitance of the pair for a gate swing of `amplitude` volts peak.

    Each side's gate-to-channel voltage is V0 + a cos(theta), and the fundamental of its
    charge gives C = (1/pi) integral of C(V0 + a cos(theta)) sin(theta)^2 over a period.
    The two sides are in series across the tank.
    """
    centre = _interpolate(p, p.varactor_gate_dc_v, vtune) - _interpolate(p, p.varactor_channel_v, vtune)
    gate_swing = amplitude / 2 * _interpolate(p, p.gate_ratio, vtune)
    theta = np.linspace(0, 2 * math.pi, 721)
    voltage = centre + gate_swing * np.cos(theta)
    if voltage.min() < p.cv_volts[0] or voltage.max() > p.cv_volts[-1]:
        raise ValueError(f"the gate swings from {voltage.min():.3f} to {voltage.max():.3f} V, outside the "
                         f"C-V curve's {p.cv_volts[0]:.3f} to {p.cv_volts[-1]:.3f} V")
    side = np.interp(voltage, p.cv_volts, p.cv_capacitance_f)
    effective = np.trapezoid(side * np.sin(theta) ** 2, theta) / math.pi
    return effective / 2


def capacitance(p, code, vtune):
    """Everything across the tank at one code and VTUNE."""
    fixed = p.coil_capacitance_f + p.core_capacitance_f + p.buffer_capacitance_f + p.wire_capacitance_f
    return fixed + bank_capacitance(p, code) + varactor_capacitance(p, vtune, swing(p, code, vtune))


def frequency(p, code, vtune):
    """f = 1 / (2 pi sqrt(L C))."""
    return 1 / (2 * math.pi * math.sqrt(p.inductance_h * capacitance(p, code, vtune)))


def table(p, tunes=(0.3, 0.6, 0.9)):
    return {(code, tune): frequency(p, code, tune) for code in range(CODES) for tune in tunes}


def tuning_gain(p, code, vtune, step=0.01):
    """Hz per volt of VTUNE, a central difference."""
    return (frequency(p, code, vtune + step) - frequency(p, code, vtune - step)) / (2 * step)


def calibrated_code(p):
    """The code the band search ends on for the model's frequencies at VTUNE 0.6 V.

    A window reads its count or one more, so more than one code can come out; the one
    nearest 2.4 GHz at 0.6 V is taken.
    """
    codes = search.reachable_codes(lambda code: frequency(p, code, 0.6))
    return min(codes, key=lambda code: abs(frequency(p, code, 0.6) - TARGET_HZ))


def vtune_at(p, code, hz=TARGET_HZ):
    """VTUNE between 0.3 and 0.9 V at which `code` runs at `hz`, by bisection."""
    low, high = 0.3, 0.9
    above_low = frequency(p, code, low) - hz
    above_high = frequency(p, code, high) - hz
    if above_low * above_high > 0:
        raise ValueError(f"code {code} does not reach {hz / 1e9:.3f} GHz between 0.3 and 0.9 V")
    for _ in range(40):
        middle = (low + high) / 2
        above = frequency(p, code, middle) - hz
        if above * above_low > 0:
            low, above_low = middle, above
        else:
            high = middle
    return (low + high) / 2


def leeson(offset_hz, carrier_hz, q, signal_w, noise_factor, corner_hz, temperature_k):
    """L(df) = 10 log10[(2 F k T / Psig) (1 + (f0 / (2 Q df))^2) (1 + fc / df)], in dBc/Hz."""
    for name, value in (("offset", offset_hz), ("carrier", carrier_hz), ("Q", q), ("signal power", signal_w),
                        ("noise factor", noise_factor), ("temperature", temperature_k)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"Leeson's formula needs a positive {name}, got {value!r}")
    if not math.isfinite(corner_hz) or corner_hz < 0:
        raise ValueError(f"the flicker corner must be zero or positive, got {corner_hz!r}")
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * temperature_k / signal_w
                           * (1 + (carrier_hz / (2 * q * offset_hz)) ** 2) * (1 + corner_hz / offset_hz))


def frequency_noise(offset_hz, gain_hz_per_v, density_v2_per_hz):
    """Phase noise from a noise voltage on the control, Kv^2 Sv / (2 df^2), as a power ratio."""
    if not math.isfinite(offset_hz) or offset_hz <= 0:
        raise ValueError(f"the offset must be positive, got {offset_hz!r}")
    if not math.isfinite(density_v2_per_hz) or density_v2_per_hz < 0:
        raise ValueError(f"the noise density must be zero or positive, got {density_v2_per_hz!r}")
    return gain_hz_per_v**2 * density_v2_per_hz / (2 * offset_hz**2)


@dataclass(frozen=True)
class Noise:
    """Noise figures of the operating point at one code and VTUNE."""
    code: int
    vtune: float
    carrier_hz: float
    port_noise_a2_per_hz: float
    noise_factor: float
    flicker_corner_hz: float
    control_hz: tuple
    control_v_per_rthz: tuple
    tuning_gain_hz_per_v: float

    def control_noise(self, offset_hz):
        """Power density of the varactor's control voltage at an offset, V^2/Hz."""
        from nartune.blocks import density_at
        return density_at(np.array(self.control_hz), np.array(self.control_v_per_rthz), offset_hz)


def noise_figures(p, code, vtune, port, control, core):
    """F, fc and the control's noise from the noise runs' spectra (frequency, density pairs)."""
    from nartune.blocks import density_at, flicker_corner

    carrier = frequency(p, code, vtune)
    port_noise = density_at(*port, carrier)
    loss_noise = 4 * BOLTZMANN * (p.temperature_c + 273.15) * tank_conductance(p, code, vtune)
    return Noise(code=code, vtune=vtune, carrier_hz=carrier, port_noise_a2_per_hz=port_noise,
                 noise_factor=port_noise / loss_noise, flicker_corner_hz=flicker_corner(*core),
                 control_hz=tuple(control[0]), control_v_per_rthz=tuple(control[1]),
                 tuning_gain_hz_per_v=tuning_gain(p, code, vtune))


def tank_q(p, code, vtune):
    return 2 * math.pi * frequency(p, code, vtune) * capacitance(p, code, vtune) / tank_conductance(p, code, vtune)


def signal_power(p, code, vtune):
    """Power that the tank's loss takes, Psig = (A^2 / 2) G."""
    return swing(p, code, vtune) ** 2 / 2 * tank_conductance(p, code, vtune)


def phase_noise(p, noise, offset_hz):
    """Leeson's estimate plus the control's frequency noise, dBc/Hz at `offset_hz`."""
    code, vtune = noise.code, noise.vtune
    density = noise.control_noise(offset_hz)
    resonator = 10 ** (leeson(offset_hz, noise.carrier_hz, tank_q(p, code, vtune), signal_power(p, code, vtune),
                              noise.noise_factor, noise.flicker_corner_hz, p.temperature_c + 273.15) / 10)
    return 10 * math.log10(resonator + frequency_noise(offset_hz, noise.tuning_gain_hz_per_v, density))


def drift(cold, hot, code, vtune):
    """Frequency change from the cold to the hot parameters with the band frozen, Hz."""
    return frequency(hot, code, vtune) - frequency(cold, code, vtune)


def table_lines(p):
    """Frequencies of the 16 codes at 0.3, 0.6 and 0.9 V, the swing at code 8 and 0.6 V against
    the tail code, and the detector's trip."""
    lines = [f"f_c{code}_v{round(tune * 100)}_mhz = {value / 1e6:.6g}" for (code, tune), value in table(p).items()]
    lines += [f"swing_t{tail}_mv = {1e3 * swing_at_tail(p, 8, 0.6, tail):.6g}" for tail in range(TAIL_CODES)]
    lines.append(f"trip_mv = {1e3 * p.trip_v:.6g}")
    return lines


def bench(header, netlist, folder, corner):
    """The model bench: parameters, phase noise at 2.4 GHz after the search, and drift."""
    from nartune import blocks, spice

    p, runs = blocks.measure(corner, header, netlist, folder / "blocks")
    p.save(folder / "parameters.json")
    code = calibrated_code(p)
    vtune = vtune_at(p, code)

    noise_run = spice.run_deck(spice.Deck(blocks.noise_deck(header, netlist, code, vtune, tail_code(p)), corner=None,
                                          timeout=600, name="noise"), folder / "noise")
    core_noise = runs["core_noise"].folder / "core_noise.dat"
    noise = noise_figures(p, code, vtune, blocks.read_spectrum(noise_run.folder / "port_noise.dat"),
                          blocks.read_spectrum(noise_run.folder / "control_noise.dat"),
                          blocks.read_spectrum(core_noise))

    cold, _ = blocks.measure(corner, blocks.with_temperature(header, -40), netlist, folder / "blocks_cold")
    hot, _ = blocks.measure(corner, blocks.with_temperature(header, 125), netlist, folder / "blocks_hot")

    figures = {"pn_1mhz_dbc": phase_noise(p, noise, 1e6)}
    for offset, label in OFFSETS:
        figures[f"pn_{label}_dbc"] = phase_noise(p, noise, offset)
    figures.update({
        "code": code,
        "vtune_v": vtune,
        "carrier_mhz": noise.carrier_hz / 1e6,
        "inductance_nh": p.inductance_h * 1e9,
        "coil_q": 1 / (2 * math.pi * TARGET_HZ * p.inductance_h * p.coil_conductance_s),
        "tank_q": tank_q(p, code, vtune),
        "tank_loss_ms": tank_conductance(p, code, vtune) * 1e3,
        "core_gm_ms": -p.core_conductance_s * 1e3,
        "unit_step_ff": sum(p.unit_capacitance_f) / 4 * 1e15,
        "bank_q_off": 2 * math.pi * TARGET_HZ * bank_capacitance(p, 0) / bank_conductance(p, 0),
        "bank_q_on": 2 * math.pi * TARGET_HZ * bank_capacitance(p, 15) / bank_conductance(p, 15),
        "swing_v": swing(p, code, vtune),
        "tail_code": tail_code(p),
        "tail_ma": p.tail_currents_a[tail_code(p)] * 1e3,
        "trip_v": p.trip_v,
        "signal_mw": signal_power(p, code, vtune) * 1e3,
        "supply_mw": p.supply_v * sum(p.supply_a) / 2 * 1e3,
        "noise_factor": noise.noise_factor,
        "flicker_corner_khz": noise.flicker_corner_hz / 1e3,
        "kv_mhz_per_v": noise.tuning_gain_hz_per_v / 1e6,
        "control_noise_nv": math.sqrt(noise.control_noise(1e6)) * 1e9,
        "drift_mhz": drift(cold, hot, code, 0.6) / 1e6,
    })
    for temperature, parameters in ((-40, cold), (125, hot)):
        label = "m40" if temperature < 0 else f"{temperature}"
        figures[f"f_{label}c_mhz"] = frequency(parameters, code, 0.6) / 1e6
    figures["f_27c_mhz"] = frequency(p, code, 0.6) / 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Nartune model")
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("bench", help="the model bench under the sign-off command (the default)")
    frequencies = commands.add_parser("table", help="frequencies of the 16 codes at VTUNE 0.3, 0.6 and 0.9 V")
    frequencies.add_argument("--corner", required=True)
    frequencies.add_argument("--netlist", required=True)
    frequencies.add_argument("--folder", required=True)
    arguments = parser.parse_args(argv)

    from nartune import blocks, spice
    try:
        if arguments.command == "table":
            if not Path(arguments.netlist).is_file():
                raise ValueError(f"{arguments.netlist}: cells netlist not found")
            header = spice.corner_header(arguments.corner)
            p, _ = blocks.measure(arguments.corner, header, str(Path(arguments.netlist).resolve()),
                               Path(arguments.folder))
            print("\n".join(table_lines(p)))
            return 0
    except (spice.SpiceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return spice.command_bench(bench)


if __name__ == "__main__":
    sys.exit(main())
