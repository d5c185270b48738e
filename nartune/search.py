"""Band search decision rule, kept equal to rtl/nartune_cal.sv."""

from __future__ import annotations

import math
from collections.abc import Callable, Sequence
from dataclasses import dataclass

TARGET_COUNT = 96
TARGET_HZ = 2.4e9
CODES = 16
REFERENCE_HZ = 50e6
WINDOW_CYCLES = 16
DIVIDE = 8
COUNT_LIMIT = 255


@dataclass(frozen=True)
class SearchResult:
    code: int
    count: int
    tried: tuple[int, ...]


def window_count(frequency_hz: float) -> int:
    """Edges of DIV8 in one window for a VCO at frequency_hz.

    The hardware reads this figure or one more, depending on the phase of
    DIV8 against the window, unless the frequency is a multiple of 25 MHz.
    """
    if not math.isfinite(frequency_hz) or frequency_hz < 0:
        raise ValueError(f"frequency must be finite and not negative, got {frequency_hz!r}")
    count = math.floor(frequency_hz / DIVIDE * WINDOW_CYCLES / REFERENCE_HZ + 1e-9)
    if count > COUNT_LIMIT:
        raise ValueError(f"{frequency_hz / 1e9:.3f} GHz gives {count} counts, beyond the 8-bit counter")
    return count


def _count_reader(counts: Callable[[int], int] | Sequence[int]) -> Callable[[int], int]:
    if callable(counts):
        reader = counts
    else:
        if isinstance(counts, (str, bytes)) or len(counts) != CODES:
            raise ValueError(f"expected {CODES} counts, one a code")
        table = list(counts)
        reader = table.__getitem__

    def read(code: int) -> int:
        value = reader(code)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= COUNT_LIMIT:
            raise ValueError(f"count of code {code} must be an integer from 0 to {COUNT_LIMIT}, got {value!r}")
        return value

    return read


def _distance(count: int, target: int) -> int:
    return abs(count - target)


def band_search(counts: Callable[[int], int] | Sequence[int], target: int = TARGET_COUNT) -> SearchResult:
    """Run the search on counts, a table of 16 window counts or a callable
    giving the count of a code. The callable is asked once a window, in the
    order of the windows, so it can model a DIV8 that stops part way."""
    read = _count_reader(counts)
    tried: list[int] = []
    result = 0
    kept_count = 0
    rejected_count = 0

    # binary search, one window a bit
    for bit in (8, 4, 2, 1):
        trial = result | bit
        tried.append(trial)
        count = read(trial)
        if count >= target:
            result = trial
            kept_count = count
        else:
            rejected_count = count

    # every trial rejected, so code 0 gets its own window
    if result == 0:
        tried.append(0)
        kept_count = read(0)

    # nearer of c and c + 1, ties keep c
    if result != CODES - 1 and _distance(rejected_count, target) < _distance(kept_count, target):
        return SearchResult(result + 1, rejected_count, tuple(tried))
    return SearchResult(result, kept_count, tuple(tried))


def readings(frequency_hz: float) -> tuple[int, ...]:
    """Counts that one window can read for a VCO at frequency_hz: floor(f / 25 MHz)
    and one more, depending on DIV8's phase, or the one count where f is a multiple."""
    low = window_count(frequency_hz)
    exact = abs(frequency_hz / DIVIDE * WINDOW_CYCLES / REFERENCE_HZ - low) < 1e-9
    return (low,) if exact or low == COUNT_LIMIT else (low, low + 1)


def reachable_codes(frequencies_hz: Callable[[int], float] | Sequence[float],
                    target: int = TARGET_COUNT) -> dict[int, tuple[int, ...]]:
    """Every code that the search can end on, for each way its windows can read.

    frequencies_hz holds the 16 codes' frequencies at the search's VTUNE, or is a
    callable giving the frequency of a code, asked only for codes that a search visits.
    Returns the codes with, for each, the window readings of one search that ends there.
    """
    if callable(frequencies_hz):
        frequency_of = frequencies_hz
    else:
        if isinstance(frequencies_hz, (str, bytes)) or len(frequencies_hz) != CODES:
            raise ValueError(f"expected {CODES} frequencies, one a code")
        frequency_of = list(frequencies_hz).__getitem__
    cache: dict[int, tuple[int, ...]] = {}

    class Options:
        def __getitem__(self, code: int) -> tuple[int, ...]:
            if code not in cache:
                cache[code] = readings(float(frequency_of(code)))
            return cache[code]

    options = Options()

    ends: dict[int, tuple[int, ...]] = {}
    pending: list[tuple[int, ...]] = [()]
    while pending:
        choices = pending.pop()
        read: list[int] = []

        def count(code: int) -> int:
            position = len(read)
            pick = choices[position] if position < len(choices) else 0
            read.append(options[code][pick])
            if position >= len(choices) and len(options[code]) > 1:
                pending.append(choices + (0,) * (position - len(choices)) + (1,))
            return read[-1]

        result = band_search(count, target)
        ends.setdefault(result.code, tuple(read))
    return dict(sorted(ends.items()))


# amplitude search

TAIL_CODES = 32
TAIL_BITS = (16, 8, 4, 2, 1)


@dataclass(frozen=True)
class AmplitudeResult:
    code: int
    tried: tuple[int, ...]


def _comparator_reader(amp_high: Callable[[int], bool] | Sequence[bool]) -> Callable[[int], bool]:
    if callable(amp_high):
        reader = amp_high
    else:
        if isinstance(amp_high, (str, bytes)) or len(amp_high) != TAIL_CODES:
            raise ValueError(f"expected {TAIL_CODES} comparator decisions, one a tail code")
        reader = list(amp_high).__getitem__

    def read(code: int) -> bool:
        value = reader(code)
        if not isinstance(value, bool):
            raise ValueError(f"AMP_HIGH at tail code {code} must be True or False, got {value!r}")
        return value

    return read


def amplitude_search(amp_high: Callable[[int], bool] | Sequence[bool]) -> AmplitudeResult:
    """Run the tail search on amp_high, a table of 32 comparator decisions or a
    callable giving the decision at a tail code. The callable is asked once a
    trial, in the order of the trials. A bit is kept while AMP_HIGH is low."""
    read = _comparator_reader(amp_high)
    kept = 0
    tried: list[int] = []
    for bit in TAIL_BITS:
        trial = kept | bit
        tried.append(trial)
        if not read(trial):
            kept = trial
    return AmplitudeResult(kept, tuple(tried))


def amplitude_code(swings_mv: Sequence[float], trip_mv: float) -> AmplitudeResult:
    """Tail search on a table of 32 peak differential swings, with AMP_HIGH
    asserted where the swing is above trip_mv (a swing at the trip keeps its bit)."""
    if isinstance(swings_mv, (str, bytes)) or len(swings_mv) != TAIL_CODES:
        raise ValueError(f"expected {TAIL_CODES} swings, one a tail code")
    values = []
    for code, swing in enumerate([*swings_mv, trip_mv]):
        what = "the trip" if code == TAIL_CODES else f"the swing of tail code {code}"
        if isinstance(swing, bool) or not isinstance(swing, (int, float)) or not math.isfinite(swing) or swing < 0:
            raise ValueError(f"{what} must be a finite number of mV, not negative, got {swing!r}")
        values.append(float(swing))
    trip = values.pop()
    return amplitude_search([swing > trip for swing in values])
