"""The bands that rtl/band_search.sv measures, from the fine count of each band."""

import math

from cooqclk.measure import MeasureError, _scalar

TARGET = 1024
START = 16
HIGHEST = 31
COUNT_BITS = 12

# one window is 32 logic cycles of the reference divided by 2, and one count is a ck_i cycle
WINDOW_CYCLES = 64


def window_count(f_osc, f_ref):
    """Whole ck_i cycles that one window counts with the oscillator at f_osc."""
    f_osc = _scalar(f_osc, "f_osc")
    f_ref = _scalar(f_ref, "f_ref")
    if not (f_osc > 0 and f_ref > 0):
        raise MeasureError(f"frequencies must be positive, got {f_osc} and {f_ref}")
    return math.floor(0.5 * f_osc * WINDOW_CYCLES / f_ref)


def _nearer(low_code, low_count, high_count):
    # the RTL compares the two distances as 12-bit unsigned numbers
    mask = (1 << COUNT_BITS) - 1
    return low_code if (low_count - TARGET) & mask <= (TARGET - high_count) & mask else low_code + 1


def band_path(count_of):
    """Codes in the order the search measures them, the band it settles on and its fail flag.

    count_of(code) gives a band's window count. It is called once a code, since the
    neighbour may be a code that a trial measured already.
    """
    counts = {}
    visited = []

    def measured(code):
        if code not in counts:
            count = count_of(code)
            if int(count) != count or not 0 <= count < 1 << COUNT_BITS:
                raise MeasureError(f"band {code}: the count must be a whole number of {COUNT_BITS} bits, got {count!r}")
            counts[code] = int(count)
        visited.append(code)
        return counts[code]

    # five trials from the top bit
    band, result, result_count, result_measured = START, 0, 0, False
    for bit in range(4, -1, -1):
        count = measured(band)
        if count == 0:
            return visited, band, True
        fast = count > TARGET
        if fast:
            result, result_count, result_measured = band, count, True
        if bit:
            band = (band if fast else result) | (1 << (bit - 1))

    # the neighbour
    if fast and band == HIGHEST:
        return visited, band, True
    if fast:
        count = measured(band + 1)
        if count == 0:
            return visited, band + 1, True
        return visited, _nearer(result, result_count, count), False
    if result_measured:
        return visited, _nearer(result, result_count, count), False
    count_last = count
    count = measured(0)
    if count == 0:
        return visited, 0, True
    if count > TARGET:
        return visited, _nearer(0, count, count_last), False
    return visited, 0, count < TARGET


def fastest_band(freq_of, f_ref):
    """The search on the frequencies that freq_of(code) gives, and the fastest band it measures.

    Returns the codes in the order measured, the band settled on, the fail flag and the
    fastest code measured.
    """
    freqs = {}

    def count_of(code):
        freqs[code] = freq_of(code)
        return window_count(freqs[code], f_ref)

    visited, band, fail = band_path(count_of)
    return visited, band, fail, max(freqs, key=freqs.get)
