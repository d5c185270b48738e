"""Band search decision rule, kept equal to rtl/nartune_cal.sv."""

from __future__ import annotations

import math
from collections.abc import Callable, Sequence
from dataclasses import dataclass

TARGET_COUNT = 96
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
