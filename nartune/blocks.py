"""Block runs that give the model its parameters at one corner."""

import math
import os
import re
from pathlib import Path

import numpy as np

from nartune import spice
from nartune.spice import with_temperature  # noqa: F401, the model takes it from here
from nartune.measure import read_columns
from nartune.tank import read_impedance

ROOT = Path(__file__).resolve().parent.parent
PROBE_HZ = (2.0e9, 2.2e9, 2.4e9, 2.6e9, 2.8e9)
BANK_CODES = (0, 1, 2, 4, 8, 15)
SWEEP_VTUNE = tuple(round(-0.7 + 0.05 * step, 3) for step in range(53))
STEP_S = 12e-12

# differential drive around VDD, as the coil's centre tap holds the tank
PROBE = """VP tankp vdd dc 0 ac 0.5
VN tankn vdd dc 0 ac 0.5 180
"""

RESET_TAIL = 11
TAIL_CODES = 32
SWING_CODES = (0, 15)
SWING_TUNES = (0.3, 0.6, 0.9)
TRIP_HZ = 2.4e9

SUPPLY = """VDD vdd 0 {vdd}
IREF vdd iref 100u
RIREF vdd iref 1meg
"""

# The core's switch inputs with EN high, tail code from .param tail
CORE = """.param tail = %d
.param tbit0 = {tail - 2*floor(tail/2)}
.param tbit1 = {floor(tail/2) - 2*floor(tail/4)}
.param tbit2 = {floor(tail/4) - 2*floor(tail/8)}
.param tbit3 = {floor(tail/8) - 2*floor(tail/16)}
.param tbit4 = {floor(tail/16)}
VENP enp 0 {vdd}
VENN enn 0 0
VT0 t0 0 {tbit0 * vdd}
VT1 t1 0 {tbit1 * vdd}
VT2 t2 0 {tbit2 * vdd}
VT3 t3 0 {tbit3 * vdd}
VT4 t4 0 {tbit4 * vdd}
""" % RESET_TAIL

CORE_PINS = "iref ivb enp enn t0 t1 t2 t3 t4 vdd 0 core"


def stdcells():
    return (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
            / "sg13g2_stdcell.spice")


def supply_volts(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", header, re.M)
    if not match:
        raise ValueError("the corner header sets no vdd")
    return float(match.group(1))


def deck_text(title, header, netlist, body):
    return f"""{title}
{header}
.include {stdcells()}
.include {netlist}
{body}
.end
"""


def _admittance_control(file):
    # current into the block per volt across it, averaged over both sides
    return f"""let y = (-i(VP) + i(VN)) / 2
wrdata {file} y
"""


def coil_deck(header, netlist):
    body = f"""VDD vdd 0 {{vdd}}
XL tankp tankn vdd 0 coil
{PROBE}.control
ac lin 41 1.8e9 3.0e9
{_admittance_control('coil.dat')}.endc
"""
    return deck_text("Model: coil admittance across the tank", header, netlist, body)


def core_deck(header, netlist):
    """Tail current at every code, then the admittance at the reset code.

    The codes are stepped in Gray order by altering the bit sources without a reset, so that
    each operating point starts from a neighbour's that differs by one segment. From scratch,
    and also when two bits changed at once, code 2 at -40 C converged to a false state with
    46 mA in the pair, its mirror gate at -3e12 V. A shunt of 1e12 ohm on every node (1 pA a
    volt) lets that point converge.
    """
    steps = []
    for step in range(TAIL_CODES):
        code = step ^ (step >> 1)
        alters = "\n".join(f"alter VT{bit} dc = {'$supply' if (code >> bit) & 1 else 0}" for bit in range(5))
        steps.append(f"""{alters}
op
let tail = -i(VP) - i(VN)
echo tail_current {code} $&tail""")
    loop = "\n".join(steps)
    body = f"""{SUPPLY}{CORE}XCORE tankp tankn {CORE_PINS}
* IVB into a load near the varactor replica's VB
RIVB ivb 0 8k
.option rshunt=1e12
{PROBE}.control
op
let supply = v(vdd)
set supply = "$&supply"
{loop}
alterparam tail = {RESET_TAIL}
reset
op
let tail = -i(VP) - i(VN)
echo tail_a = $&tail
ac lin 41 1.8e9 3.0e9
{_admittance_control('core.dat')}.endc
"""
    return deck_text("Model: tail current at every code, core admittance across the tank", header, netlist, body)


def core_noise_deck(header, netlist):
    """Noise current of the core alone across the tank, for its flicker corner."""
    body = f"""{SUPPLY}{CORE}XCORE tankp tankn {CORE_PINS}
RIVB ivb 0 8k
* Noiseless 10 ohm loads hold the drains at VDD and keep the pair's loop gain below one.
RLP tankp vdd 10 noisy=0
RLN tankn vdd 10 noisy=0
IPORT tankp tankn dc 0 ac 1
.option sparse
.control
noise v(tankp, tankn) IPORT dec 10 1e3 1e8
setplot previous
wrdata core_noise.dat inoise_spectrum
.endc
"""
    return deck_text("Model: noise current of the core across the tank", header, netlist, body)


def bank_deck(header, netlist):
    codes = " ".join(str(code) for code in BANK_CODES)
    body = f"""VDD vdd 0 {{vdd}}
.param code = 0
.param bit0 = {{code - 2*floor(code/2)}}
.param bit1 = {{floor(code/2) - 2*floor(code/4)}}
.param bit2 = {{floor(code/4) - 2*floor(code/8)}}
.param bit3 = {{floor(code/8)}}
XD0 b0 band0 vdd 0 sg13g2_buf_1
XD1 b1 band1 vdd 0 sg13g2_buf_1
XD2 b2 band2 vdd 0 sg13g2_buf_2
XD3 b3 band3 vdd 0 sg13g2_buf_4
VB0 band0 0 {{bit0*vddd}}
VB1 band1 0 {{bit1*vddd}}
VB2 band2 0 {{bit2*vddd}}
VB3 band3 0 {{bit3*vddd}}
XBANK tankp tankn b0 b1 b2 b3 vdd 0 bank
{PROBE}.control
foreach code {codes}
  alterparam code = $code
  reset
  ac lin 41 1.8e9 3.0e9
  let y = (-i(VP) + i(VN)) / 2
  wrdata bank_{{$code}}.dat y
  destroy all
end
.endc
"""
    return deck_text("Model: bank admittance across the tank at codes 0, 1, 2, 4, 8 and 15", header, netlist, body)


def varactor_deck(header, netlist):
    tunes = " ".join(f"{value:g}" for value in SWEEP_VTUNE)
    body = f"""{SUPPLY}{CORE}* the core feeds IVB, its pair held off the probe at VDD
XCORE vdd vdd {CORE_PINS}
XVAR tankp tankn vtune ivb resetb vdd 0 varactor
VRESETB resetb 0 {{vdd}}
VTUNE vtune_src 0 0.6
RTUNE vtune_src vtune 100
{PROBE}.control
set tunes = ( {tunes} )
foreach tune $tunes
  alter VTUNE dc = $tune
  op
  let gate = v(xvar.gatep)
  let channel = v(xvar.vt)
  echo cv_dc $tune $&gate $&channel
  ac lin 1 2.4e9 2.4e9
  let y = (-i(VP) + i(VN)) / 2
  let ratio = mag(v(xvar.gatep)) / mag(v(tankp))
  let conductance = real(y)
  let susceptance = imag(y)
  echo cv_ac $tune $&conductance $&susceptance $&ratio
  destroy all
end
.endc
"""
    return deck_text("Model: varactor C-V across the tank, VTUNE swept past the rails", header, netlist, body)


def buffer_deck(header, netlist):
    body = f"""VDD vdd 0 {{vdd}}
XBUF tankp tankn clkp clkn vdd 0 buffer
* each clock loaded by the prescaler's first stage and the PLL's input
XFIRSTP clkp vdd 0 prescaler_dummy
XFIRSTN clkn vdd 0 prescaler_dummy
XLP clkp_load clkp vdd 0 sg13g2_inv_1
XLN clkn_load clkn vdd 0 sg13g2_inv_1
CLP clkp_load 0 5f
CLN clkn_load 0 5f
{PROBE}.control
ac lin 41 1.8e9 3.0e9
{_admittance_control('buffer.dat')}.endc
"""
    return deck_text("Model: buffer admittance across the tank, prescaler and PLL loads", header, netlist, body)


def front_end(code, vtune, tail=RESET_TAIL):
    """Front end with the PLL's loads at one code, VTUNE and tail code, kicked to start near its swing."""
    return f""".include {ROOT}/benches/nartune_front.inc
.param code = {code}
.param vtune = {vtune:g}
.include {ROOT}/benches/nartune_code.inc
.param tail = {tail}
VEN en_src 0 {{vdd}}
REN en_src en 100
IKICK tankp tankn pwl(0 0 0.1n 0 0.2n 4m 0.4n 4m 0.5n 0)
"""


def decision_deck(header, netlist, tail):
    """Front end at code 8 and 0.6 V, a short run from the DC state to the comparator's first decision."""
    body = f"""{front_end(8, 0.6, tail)}.option method=trap reltol=1e-3
.control
save v(amp_high)
tran {STEP_S:g} 18n 0 {STEP_S:g}
let decision = -1
meas tran decision find v(amp_high) at=17.5n
echo decision_v = $&decision
.endc
"""
    return deck_text(f"Tail search: comparator decision at tail code {tail}, code 8, VTUNE 0.6 V", header, netlist, body)


def tail_code(header, netlist, folder, timeout=600):
    """The tail code that the logic's rule finds on the whole front end's comparator decisions."""
    from nartune import search

    folder = Path(folder)

    def amp_high(tail):
        deck = spice.Deck(decision_deck(header, netlist, tail), corner=None, kit="ihp-sg13g2",
                          figures=("decision_v",), timeout=timeout, name=f"tail{tail}")
        decision = spice.run_deck(deck, folder / f"tail{tail:02d}").figures["decision_v"]
        if decision < -0.5:
            raise spice.SpiceError(f"no comparator decision at tail code {tail}")
        return decision > 0.6

    return search.amplitude_search(amp_high).code


def detector_deck(header, netlist):
    """The detector's admittance across the tank, its bias from the core's reference diode."""
    body = f"""{SUPPLY}{CORE}XCORE vdd vdd {CORE_PINS}
RIVB ivb 0 8k
VCLK clk_src 0 pulse(0 {{vddd}} 15n 100p 100p 9.9n 20n)
RCLK clk_src clk 100
XDET tankp tankn iref clk amp_high vdd 0 amp_detect
{PROBE}.control
ac lin 41 1.8e9 3.0e9
{_admittance_control('detector.dat')}.endc
"""
    return deck_text("Model: detector admittance across the tank", header, netlist, body)


def trip_deck(header, netlist):
    """Swing at which the comparator trips, by bisection on a sine drive at 2.4 GHz."""
    body = f"""{SUPPLY}{CORE}XCORE vdd vdd {CORE_PINS}
RIVB ivb 0 8k
VCLK clk_src 0 pulse(0 {{vddd}} 15n 100p 100p 9.9n 20n)
RCLK clk_src clk 100
XDET tankp tankn iref clk amp_high vdd 0 amp_detect
.param swing = 0.85
VP tankp_src vdd sin(0 {{swing / 2}} {TRIP_HZ:g})
VN tankn_src vdd sin(0 {{-swing / 2}} {TRIP_HZ:g})
RP tankp_src tankp 5
RN tankn_src tankn 5
.option method=trap reltol=1e-3
.control
save v(amp_high)
let low = 0.2
let high = 2.0
set low = "$&low"
set high = "$&high"
let k = 0
while k < 12
  let middle = ($low + $high) / 2
  alterparam swing = $&middle
  reset
  tran {STEP_S:g} 18n 0 {STEP_S:g}
  let decision = -1
  meas tran decision find v(amp_high) at=17.5n
  if decision < -0.5
    echo error: no comparator decision at $&middle V
    quit 1
  end
  if decision > 0.6
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  destroy all
  let k = k + 1
end
let trip_v = ($low + $high) / 2
echo trip_v = $&trip_v
.endc
"""
    return deck_text("Model: detector trip against a sine swing at 2.4 GHz", header, netlist, body)


def swing_deck(header, netlist, code, vtune=0.6):
    """Whole front end at one code and VTUNE at the reset tail code: tank swing and supply current."""
    body = f"""{front_end(code, vtune)}.option method=trap reltol=1e-3
.control
save v(tankp) v(tankn) i(VDD)
tran {STEP_S:g} 12n 0 {STEP_S:g}
let vd = v(tankp) - v(tankn)
meas tran t_first when vd=0 rise=1 td=6n
meas tran t_last when vd=0 rise=11 td=6n
meas tran swing_v max vd from=t_first to=t_last
meas tran trough_v min vd from=t_first to=t_last
meas tran supply_a avg i(VDD) from=t_first to=t_last
let amplitude = (swing_v - trough_v) / 2
let supply = -supply_a
echo amplitude_v = $&amplitude
echo supply_a = $&supply
.endc
"""
    return deck_text(f"Model: tank swing and supply current at code {code}, VTUNE {vtune:g} V", header, netlist, body)


def noise_deck(header, netlist, code, vtune, tail=RESET_TAIL):
    """Front end at its operating point: tank noise current and the varactor's bias noise."""
    body = f""".include {ROOT}/cells/nartune_vco.spice
.param code = {code}
.param vtune = {vtune:g}
.include {ROOT}/benches/nartune_code.inc
.param tail = {tail}
* Own supply and the charge pump's 100 ohm on VTUNE. The prescaler's first stages are left
* off the clocks: their latches stop the operating point.
VDD vdd 0 {{vdd}}
IREF vdd iref 100u
RIREF vdd iref 1meg
VEN en_src 0 {{vdd}}
REN en_src en 100
RTUNE vtune_src vtune 100
XDUT vdd 0 iref en hold vtune band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail4 clkref amp_high
+ clkp clkn tankp tankn vco_front

* the varactor's own control voltage, mean gate against its channel
ECONTROL control 0 value = {{(v(xdut.xtank.xvar.gatep) + v(xdut.xtank.xvar.gaten)) / 2 - v(xdut.xtank.xvar.vt)}}
IPORT tankp tankn dc 0 ac 1
.option sparse
.control
noise v(tankp, tankn) IPORT dec 10 1e3 4e9
setplot previous
wrdata port_noise.dat inoise_spectrum
setplot const
noise v(control) IPORT dec 10 1e3 1e8
setplot previous
wrdata control_noise.dat onoise_spectrum
.endc
"""
    return deck_text(f"Model: noise at code {code}, VTUNE {vtune:g} V", header, netlist, body)


def at(frequency, admittance, hz):
    """Conductance and capacitance of an admittance table at one frequency."""
    if not frequency[0] <= hz <= frequency[-1]:
        raise ValueError(f"{hz / 1e9:.3f} GHz is outside the sweep of {frequency[0] / 1e9:.2f} to "
                         f"{frequency[-1] / 1e9:.2f} GHz")
    conductance = float(np.interp(hz, frequency, admittance.real))
    capacitance = float(np.interp(hz, frequency, admittance.imag / (2 * math.pi * frequency)))
    return conductance, capacitance


def coil_fit(frequency, admittance):
    """Series L and R with a shunt C across the ends: Y = 1 / (R + jwL) + jwC.

    For a trial C, 1 / (Y - jwC) must be R + jwL with R and L constant, so C is the value
    that leaves the least spread in L across the sweep.
    """
    omega = 2 * math.pi * frequency

    def spread(capacitance):
        inductance = (1 / (admittance - 1j * omega * capacitance)).imag / omega
        return float(np.std(inductance) / np.mean(inductance))

    low, high = 0.0, 0.5e-12
    for _ in range(80):
        first = low + (high - low) * 0.382
        second = low + (high - low) * 0.618
        if spread(first) < spread(second):
            high = second
        else:
            low = first
    capacitance = (low + high) / 2
    inductance = float(np.mean((1 / (admittance - 1j * omega * capacitance)).imag / omega))
    if spread(capacitance) > 0.01 or inductance <= 0:
        raise ValueError("the coil's admittance does not fit an inductor with a shunt capacitance")
    return inductance, capacitance


def lines(log, tag, fields):
    """Rows `tag v1 v2 ...` of a log, each with exactly `fields` numbers."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise ValueError(f"line {line.strip()!r} has {len(words) - 1} values, expected {fields}")
        try:
            rows.append([float(word) for word in words[1:]])
        except ValueError:
            raise ValueError(f"line {line.strip()!r} is not numeric") from None
    if not rows:
        raise ValueError(f"no {tag} lines in the log")
    return np.array(rows)


def wire_capacitance(path=ROOT / "cells" / "nartune_vco.spice"):
    """Differential capacitance of the top level's wire loads on TANKP and TANKN."""
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+vco_tank\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"{path}: no subcircuit vco_tank")
    sides = {"tankp": 0.0, "tankn": 0.0}
    for line in match.group(0).splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        nodes = {words[1].lower(), words[2].lower()}
        for side in sides:
            if nodes == {side, "vss"}:
                sides[side] += spice_number(words[3])
    if not all(sides.values()):
        raise ValueError(f"{path}: no wire load on one side of the tank")
    return (sides["tankp"] + sides["tankn"]) / 4


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)\w*", word.lower())
    if not match:
        raise ValueError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def swing_name(code, vtune):
    return f"swing_{code}_{round(vtune * 100)}"


def block_decks(header, netlist):
    """The runs that do not depend on the code chosen, by name."""
    decks = {
        "coil": coil_deck(header, netlist),
        "core": core_deck(header, netlist),
        "core_noise": core_noise_deck(header, netlist),
        "bank": bank_deck(header, netlist),
        "varactor": varactor_deck(header, netlist),
        "buffer": buffer_deck(header, netlist),
        "detector": detector_deck(header, netlist),
        "trip": trip_deck(header, netlist),
    }
    figures = {"core": ("tail_a",), "trip": ("trip_v",)}
    for vtune in SWING_TUNES:
        for code in SWING_CODES:
            decks[swing_name(code, vtune)] = swing_deck(header, netlist, code, vtune)
            figures[swing_name(code, vtune)] = ("amplitude_v", "supply_a")
    return [spice.Deck(text, corner=None, kit="ihp-sg13g2", figures=figures.get(name, ()), timeout=600, name=name)
            for name, text in decks.items()]


def parameters(corner, header, results):
    """Model parameters from the results of block_decks, by name."""
    from nartune.model import Parameters

    carrier = 2.4e9
    folder = {name: result.folder for name, result in results.items()}

    coil_frequency, coil_admittance = read_impedance(folder["coil"] / "coil.dat")
    inductance, coil_capacitance = coil_fit(coil_frequency, coil_admittance)
    coil_conductance, _ = at(coil_frequency, coil_admittance, carrier)

    core_conductance, core_capacitance = at(*read_impedance(folder["core"] / "core.dat"), carrier)
    buffer_conductance, buffer_capacitance = at(*read_impedance(folder["buffer"] / "buffer.dat"), carrier)
    detector_conductance, detector_capacitance = at(*read_impedance(folder["detector"] / "detector.dat"), carrier)

    currents = lines(results["core"].log, "tail_current", 2)
    if sorted(int(code) for code in currents[:, 0]) != list(range(TAIL_CODES)):
        raise ValueError(f"the core run gave tail currents for codes {currents[:, 0].tolist()}, not 0 to 31 once each")
    tail_currents = tuple(float(current) for _, current in sorted(currents.tolist()))

    bank = {code: at(*read_impedance(folder["bank"] / f"bank_{code}.dat"), carrier) for code in BANK_CODES}
    unit_conductance = tuple((bank[2**k][0] - bank[0][0]) / 2**k for k in range(4))
    unit_capacitance = tuple((bank[2**k][1] - bank[0][1]) / 2**k for k in range(4))

    log = results["varactor"].log
    dc = lines(log, "cv_dc", 3)
    ac = lines(log, "cv_ac", 4)
    if dc.shape[0] != len(SWEEP_VTUNE) or ac.shape[0] != len(SWEEP_VTUNE) or np.any(dc[:, 0] != ac[:, 0]):
        raise ValueError("the varactor sweep's operating points and AC points do not pair up")
    omega = 2 * math.pi * carrier
    gate_to_channel = dc[:, 1] - dc[:, 2]
    side = 2 * ac[:, 2] / omega
    order = np.argsort(gate_to_channel)
    if np.any(np.diff(gate_to_channel[order]) <= 0):
        raise ValueError("the varactor's gate-to-channel voltage does not change monotonically with VTUNE")

    return Parameters(
        corner=corner,
        temperature_c=float(re.search(r"^\.temp\s+(\S+)", header, re.M).group(1)),
        supply_v=supply_volts(header),
        inductance_h=inductance,
        coil_capacitance_f=coil_capacitance,
        coil_conductance_s=coil_conductance,
        core_capacitance_f=core_capacitance,
        core_conductance_s=core_conductance,
        tail_a=results["core"].figures["tail_a"],
        tail_currents_a=tail_currents,
        swing_tail=RESET_TAIL,
        trip_v=results["trip"].figures["trip_v"],
        bank_capacitance_f=bank[0][1],
        bank_conductance_s=bank[0][0],
        unit_capacitance_f=unit_capacitance,
        unit_conductance_s=unit_conductance,
        buffer_capacitance_f=buffer_capacitance + detector_capacitance,
        buffer_conductance_s=buffer_conductance + detector_conductance,
        wire_capacitance_f=wire_capacitance(),
        cv_volts=tuple(gate_to_channel[order]),
        cv_capacitance_f=tuple(side[order]),
        varactor_vtune=tuple(dc[:, 0]),
        varactor_gate_dc_v=tuple(dc[:, 1]),
        varactor_channel_v=tuple(dc[:, 2]),
        varactor_conductance_s=tuple(ac[:, 1]),
        gate_ratio=tuple(ac[:, 3]),
        swing_codes=SWING_CODES,
        swing_tunes=SWING_TUNES,
        swing_v=tuple(results[swing_name(code, vtune)].figures["amplitude_v"]
                      for vtune in SWING_TUNES for code in SWING_CODES),
        supply_a=tuple(results[swing_name(code, 0.6)].figures["supply_a"] for code in SWING_CODES),
    )


def measure(corner, header, netlist, folder, workers=2):
    """Run the block decks in `folder`; the model's parameters and the runs, by name."""
    decks = block_decks(header, netlist)
    outcomes = spice.run_decks(decks, workers=workers, folder=folder)
    runs = {deck.name: outcome for deck, outcome in zip(decks, outcomes)}
    return parameters(corner, header, runs), runs


def read_spectrum(path):
    """Frequency and density columns of a noise run's `wrdata` output."""
    table = read_columns(path)
    if table.shape[1] != 2:
        raise ValueError(f"{path}: {table.shape[1]} columns, expected frequency and density")
    if np.any(np.diff(table[:, 0]) <= 0) or np.any(table[:, 1] <= 0):
        raise ValueError(f"{path}: frequency does not rise or a density is not positive")
    return table[:, 0], table[:, 1]


def density_at(frequency, density, hz):
    """Power density (unit squared per Hz) at `hz`, log-log between sweep points."""
    if not frequency[0] <= hz <= frequency[-1]:
        raise ValueError(f"{hz:g} Hz is outside the noise sweep")
    return float(np.exp(np.interp(math.log(hz), np.log(frequency), np.log(density**2))))


def flicker_corner(frequency, density):
    """Corner of a noise current S(f) = S_white (1 + fc / f), least squares over the sweep."""
    power = density**2
    design = np.column_stack([np.ones_like(frequency), 1 / frequency])
    (white, flicker), *_ = np.linalg.lstsq(design / power[:, None], np.ones_like(power), rcond=None)
    if white <= 0 or flicker < 0:
        raise ValueError("the core's noise does not fit a white floor with a 1/f part")
    return flicker / white
