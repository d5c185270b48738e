"""Model cases of the logic bench, from the model's frequency and swing tables at one corner."""

import argparse
import math
import re
import sys
from pathlib import Path

from nartune import bands, search

TUNES = (30, 60, 90)
SWING_LINE = re.compile(r"^\s*swing_t(\d+)_mv\s*=\s*(\S+)\s*$")
TRIP_LINE = re.compile(r"^\s*trip_mv\s*=\s*(\S+)\s*$")


def read_table(text):
    """Frequencies in MHz by (code, VTUNE in 10 mV) from the model's output; each exactly once."""
    names = [match.group(1, 2) for match in map(bands.LINE.match, text.splitlines()) if match]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        code, tune = repeated[0]
        raise ValueError(f"code {int(code)} at {int(tune) / 100:.1f} V is given more than once")
    frequency = bands.read_frequencies(text)
    for (code, tune), value in sorted(frequency.items()):
        if not math.isfinite(value):
            raise ValueError(f"code {code} at {tune / 100:.1f} V is not a finite frequency")
    return frequency


def _millivolts(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"unparsed {what}: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not a finite number: {text!r}")
    if value < 0:
        raise ValueError(f"{what} is negative: {text!r}")
    return value


def read_swings(text):
    """Peak differential swings in mV at tail codes 0 to 31 (band code 8, VTUNE 0.6 V) and the
    comparator's trip in mV, from the model's output; each exactly once."""
    swings = {}
    trips = []
    for line in text.splitlines():
        if match := SWING_LINE.match(line):
            code = int(match.group(1))
            what = f"swing of tail code {code}"
            if code >= search.TAIL_CODES:
                raise ValueError(f"{what} is beyond the last tail code, {search.TAIL_CODES - 1}")
            if code in swings:
                raise ValueError(f"{what} is given more than once")
            swings[code] = _millivolts(match.group(2), what)
        elif match := TRIP_LINE.match(line):
            if trips:
                raise ValueError("trip_mv is given more than once")
            trips.append(_millivolts(match.group(1), "trip"))
    missing = [code for code in range(search.TAIL_CODES) if code not in swings]
    if missing:
        raise ValueError(f"{len(missing)} swings missing, first tail code {missing[0]}")
    if not trips:
        raise ValueError("trip_mv is missing")
    return [swings[code] for code in range(search.TAIL_CODES)], trips[0]


def right_codes(frequency):
    """Codes that the search rule can end on with this table at 0.6 V.

    We take every code that reachable_codes gives, because a window reads floor(f / 25 MHz)
    or one more depending on DIV8's phase, and either reading is a correct search.
    """
    return tuple(search.reachable_codes([frequency[(code, 60)] * 1e6 for code in bands.CODES]))


def case_line(name, text):
    """One line of the bench's model file: name, right band codes in hex, the tail code, the trip
    and the 32 swings in mV, then the 16 band codes at 0.3, 0.6 and 0.9 V in MHz."""
    if not name or any(character.isspace() for character in name):
        raise ValueError(f"case name {name!r} must be one word")

    # The bench gets the figures as written here, so the codes are worked out from the same figures.
    frequency = {key: float(f"{value:.6f}") for key, value in read_table(text).items()}
    codes = "".join(f"{code:x}" for code in right_codes(frequency))
    swings, trip = read_swings(text)
    swings = [float(f"{swing:.6f}") for swing in swings]
    trip = float(f"{trip:.6f}")
    tail = search.amplitude_code(swings, trip).code
    amplitude = [str(tail), f"{trip:.6f}", *(f"{swing:.6f}" for swing in swings)]
    values = [f"{frequency[(code, tune)]:.6f}" for tune in TUNES for code in bands.CODES]
    return " ".join([name, codes, *amplitude, *values])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the logic bench's model case of one corner.")
    parser.add_argument("table", type=Path, help="output of 'python3 -m nartune.model table'")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--output", type=Path, required=True)
    options = parser.parse_args(argv)

    try:
        line = case_line(f"model_{options.corner}", options.table.read_text())
    except (OSError, ValueError) as error:
        print(f"error: {options.table}: {error}", file=sys.stderr)
        return 1

    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(f"# model table at corner {options.corner}, written by nartune.logic_cases\n{line}\n")
    print(f"{options.output}: corner {options.corner}, right codes {line.split()[1]}, tail code {line.split()[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
