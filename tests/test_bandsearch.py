import pytest

from cooqclk import bandsearch
from cooqclk.measure import MeasureError

REFERENCE = 205e6

# true frequencies at vmid of the vco bench at ss, -40 C, 1.14 V, bands 0 to 24, and the
# bands below them 22 MHz apart
COLD = [6.76599, 6.74141, 6.71441, 6.69263, 6.66712, 6.64261, 6.62141, 6.59733, 6.57609, 6.55135,
        6.5312, 6.50874, 6.49038, 6.46772, 6.44358, 6.42359, 6.40464, 6.38191, 6.36265, 6.34186,
        6.32205, 6.30192, 6.28, 6.26136, 6.24648]
COLD += [COLD[-1] - 0.022 * k for k in range(1, 8)]


def search(freq_of):
    calls = []

    def counted(code):
        calls.append(code)
        return freq_of(code)

    result = bandsearch.fastest_band(counted, REFERENCE)
    assert sorted(calls) == sorted(set(calls))
    return result


def test_window_count_is_the_floor_of_ck_i_cycles():
    assert bandsearch.window_count(6.56e9, REFERENCE) == 1024
    assert bandsearch.window_count(6.566e9, REFERENCE) == 1024
    assert bandsearch.window_count(6.5665e9, REFERENCE) == 1025
    with pytest.raises(MeasureError):
        bandsearch.window_count(-6.5e9, REFERENCE)


def test_path_at_the_cold_crossing():
    # band 8 counts 1026 and band 9 1022, equally near, and the lower code wins
    visited, band, fail, top = search(lambda code: 1e9 * COLD[code])
    assert visited == [16, 8, 12, 10, 9]
    assert (band, fail, top) == (8, False, 8)


def test_fast_last_trial_measures_the_neighbour_once():
    visited, band, fail, top = search(lambda code: 6.9e9 - 21e6 * code)
    assert visited == [16, 8, 12, 14, 15, 16]
    assert (band, fail, top) == (16, False, 8)


def test_rising_map_picks_the_first_band_as_the_fastest():
    visited, band, fail, top = search(lambda code: 6.2e9 + 21e6 * code)
    assert visited == [16, 8, 4, 2, 1, 0]
    assert (band, fail, top) == (0, True, 16)


def test_falling_map_picks_a_later_band_as_the_fastest():
    visited, band, fail, top = search(lambda code: 6.7e9 - 21e6 * code)
    assert visited == [16, 8, 4, 6, 7]
    assert (band, fail, top) == (6, False, 4)


def test_every_band_too_fast_fails_at_31():
    visited, band, fail, top = search(lambda code: 8e9 - 1e6 * code)
    assert visited == [16, 24, 28, 30, 31]
    assert (band, fail, top) == (31, True, 16)


def test_dead_oscillator_fails_at_the_first_band():
    visited, band, fail = bandsearch.band_path(lambda code: 0)
    assert (visited, band, fail) == ([16], 16, True)


def test_a_count_that_is_not_a_12_bit_number_fails():
    with pytest.raises(MeasureError):
        bandsearch.band_path(lambda code: 1024.5)
    with pytest.raises(MeasureError):
        bandsearch.band_path(lambda code: 4096)
