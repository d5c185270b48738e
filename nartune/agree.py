"""The model against the whole IP's simulated frequency at every code, VTUNE 0.6 V, one corner.

The whole IP runs at the tail code that the search's rule finds on its own comparator, and
the model at the tail code that the same rule finds on its swing and trip.
"""

import sys

from nartune import blocks, model, spice

VTUNE = 0.6
STEP_S = 12e-12
PERIODS = 10


def whole_deck(header, netlist, tail):
    """Every code from its own DC state, as the range bench runs them."""
    codes = " ".join(str(code) for code in range(model.CODES))
    body = f"""{blocks.front_end(0, VTUNE, tail)}.option method=trap reltol=1e-3
.control
let step = {STEP_S:g}
save v(tankp) v(tankn)
foreach code {codes}
  alterparam code = $code
  reset
  tran $&step 10n 0 $&step
  let vd = v(tankp) - v(tankn)
  meas tran period trig vd val=0 td=4n rise=1 targ vd val=0 td=4n rise={PERIODS + 1}
  let shown = {PERIODS} / period
  echo whole_hz $code $&shown
  destroy all
end
.endc
"""
    return blocks.deck_text("Agreement: whole IP at every code, VTUNE 0.6 V", header, netlist, body)


def simulated(log):
    """Frequency of each code from the whole IP's log, the step's slowing undone."""
    rows = blocks.lines(log, "whole_hz", 2)
    codes = [int(code) for code in rows[:, 0]]
    if sorted(codes) != list(range(model.CODES)):
        raise ValueError(f"the whole-IP run gave codes {codes}, not 0 to {model.CODES - 1} once each")
    from nartune.measure import trapezoidal_frequency
    return {code: trapezoidal_frequency(shown, STEP_S) for code, shown in zip(codes, rows[:, 1])}


def errors(p, frequencies):
    """Model against simulation, per cent of the simulated frequency, by code."""
    return {code: 100 * (model.frequency(p, code, VTUNE) - hz) / hz for code, hz in frequencies.items()}


def run(header, netlist, folder, corner):
    tail = blocks.tail_code(header, netlist, folder / "tail")
    deck = spice.Deck(whole_deck(header, netlist, tail), corner=None, timeout=1800, name="whole")
    decks = [deck] + blocks.block_decks(header, netlist)
    outcomes = spice.run_decks(decks, workers=2, folder=folder)
    runs = {deck.name: outcome for deck, outcome in zip(decks, outcomes)}
    p = blocks.parameters(corner, header, runs)
    p.save(folder / "parameters.json")

    frequencies = simulated(runs["whole"].log)
    differences = errors(p, frequencies)
    figures = {"tail_code": tail, "model_tail_code": model.tail_code(p)}
    for code in range(model.CODES):
        figures[f"f_c{code}_sim_mhz"] = frequencies[code] / 1e6
        figures[f"f_c{code}_model_mhz"] = model.frequency(p, code, VTUNE) / 1e6
        figures[f"error_c{code}_pct"] = differences[code]
    figures["freq_error_pct"] = max(abs(value) for value in differences.values())
    return figures


def main():
    return spice.command_bench(run)


if __name__ == "__main__":
    sys.exit(main())
