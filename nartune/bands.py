"""Band coverage figures from the per-code frequencies that the range bench prints."""

import os
import re
import sys
from pathlib import Path

from nartune import search

CODES = range(16)
TUNES = (30, 60, 90)
LINE = re.compile(r"^\s*f_c(\d+)_v(\d+)_mhz\s*=\s*(\S+)\s*$")
AMPLITUDE = re.compile(r"^\s*amp_c(\d+)_v(\d+)_mv\s*=\s*(\S+)\s*$")


def read_frequencies(text):
    """Frequencies in MHz by (code, VTUNE in 10 mV) from a run log; every one must be there."""
    frequency = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            try:
                value = float(match.group(3))
            except ValueError:
                raise ValueError(f"unparsed frequency line: {line.strip()!r}") from None
            if not value > 0:
                raise ValueError(f"frequency is not positive: {line.strip()!r}")
            frequency[(int(match.group(1)), int(match.group(2)))] = value
    missing = [f"code {code} at {tune / 100:.1f} V" for code in CODES for tune in TUNES
               if (code, tune) not in frequency]
    if missing:
        raise ValueError(f"{len(missing)} frequencies missing, first {missing[0]}")
    return frequency


def step(frequency, code):
    """Band step near a code at 0.6 V, in MHz; code 15 takes the step below it."""
    lower = min(code, 14)
    value = frequency[(lower, 60)] - frequency[(lower + 1, 60)]
    if value <= 0:
        raise ValueError(f"codes {lower} and {lower + 1} are not in order at 0.6 V")
    return value


def figures(frequency):
    """Coverage, overlap, fine range and half-window spans, the last three in band steps."""
    overlap = min((frequency[(code + 1, 90)] - frequency[(code, 30)]) / step(frequency, code)
                  for code in range(15))
    fine = min((frequency[(code, 90)] - frequency[(code, 30)]) / step(frequency, code) for code in CODES)
    lower = min((frequency[(code, 60)] - frequency[(code, 30)]) / step(frequency, code) for code in CODES)
    upper = min((frequency[(code, 90)] - frequency[(code, 60)]) / step(frequency, code) for code in CODES)
    return {
        "f_low_ghz": frequency[(15, 30)] / 1e3,
        "f_high_ghz": frequency[(0, 90)] / 1e3,
        "overlap_steps": overlap,
        "fine_steps": fine,
        "lower_half_steps": lower,
        "upper_half_steps": upper,
    }


def search_margin(frequency):
    """Least margin, in MHz, by which 2.4 GHz lies inside 0.3 to 0.9 V of any code that the
    search can end on with these frequencies at 0.6 V, under either count reading."""
    codes = search.reachable_codes([frequency[(code, 60)] * 1e6 for code in CODES])
    return min(min(search.TARGET_HZ / 1e6 - frequency[(code, 30)], frequency[(code, 90)] - search.TARGET_HZ / 1e6)
               for code in codes)


def least_amplitude(text):
    values = [float(match.group(3)) for match in map(AMPLITUDE.match, text.splitlines()) if match]
    expected = len(CODES) * len(TUNES)
    if len(values) != expected:
        raise ValueError(f"{len(values)} amplitudes in the log, expected {expected}")
    return min(values)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    if not log.is_file():
        print(f"error: no run log at {log}", file=sys.stderr)
        return 2
    text = log.read_text()
    try:
        frequency = read_frequencies(text)
        result = figures(frequency)
        result["amp_min_mv"] = least_amplitude(text)
        result["search_margin_mhz"] = search_margin(frequency)
    except ValueError as error:
        print(f"error: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
