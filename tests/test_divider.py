import numpy as np
import pytest

from cooqclk import divider
from cooqclk.measure import MeasureError


# stage word

def test_stage_word_takes_s0_as_the_lowest_bit():
    assert divider.stage_word([1.2, 0.0, 0.0, 0.0], 1.2) == 1
    assert divider.stage_word([0.0, 0.0, 0.0, 1.2], 1.2) == 8
    assert divider.stage_word([1.14, 0.02, 1.1, 0.0], 1.14) == 5


def test_stage_word_refuses_a_level_between_the_rails():
    with pytest.raises(MeasureError):
        divider.stage_word([1.2, 0.6, 0.0, 0.0], 1.2)


def test_stage_word_needs_four_levels():
    with pytest.raises(MeasureError):
        divider.stage_word([1.2, 0.0, 0.0], 1.2)
    with pytest.raises(MeasureError):
        divider.stage_word([1.2, 0.0, "high", 0.0], 1.2)


# fine count

def test_fine_count_without_a_div_edge():
    assert divider.fine_count(0, 12, 5) == 7


def test_fine_count_keeps_the_sign_of_the_stage_difference():
    # 1 -> 0 -> 15 -> 14 is three edges, one of them the div rise
    assert divider.fine_count(1, 1, 14) == 3
    assert divider.fine_count(2, 3, 14) == 21


def test_fine_count_with_the_words_swapped_differs():
    assert divider.fine_count(1, 14, 1) == 29


@pytest.mark.parametrize("rises, before, after", [(1, 16, 0), (1, 3, -1), (-1, 3, 2), (1.5, 3, 2),
                                                  (1, 2.5, 0)])
def test_fine_count_refuses_garbled_input(rises, before, after):
    with pytest.raises(MeasureError):
        divider.fine_count(rises, before, after)


# edges in a window

def test_edges_between_counts_the_open_start_and_closed_end():
    assert divider.edges_between([1.0, 2.0, 3.0, 4.0], 1.0, 3.0) == 2


def test_edges_between_refuses_an_empty_window():
    with pytest.raises(MeasureError):
        divider.edges_between([1.0, 2.0], 3.0, 3.0)


# ripple delay

CK = [0.0, 1.0, 2.0, 3.0]
GCLK = [0.1, 1.1, 2.1, 3.1]
STAGES = [[0.2, 2.2], [0.35], [0.5], [0.7]]


def test_ripple_delay_adds_the_stage_delays():
    assert divider.ripple_delay(CK, GCLK, STAGES, [0.8]) == pytest.approx(0.8)


def test_ripple_delay_doubles_with_every_stage_delay_doubled():
    stages = [[0.4, 2.4], [0.7], [1.0], [1.4]]
    gclk = [0.2, 1.2, 2.2, 3.2]
    assert divider.ripple_delay(CK, gclk, stages, [1.6]) == pytest.approx(1.6)


def test_ripple_delay_fails_without_div():
    with pytest.raises(MeasureError):
        divider.ripple_delay(CK, GCLK, STAGES, [])


def test_ripple_delay_needs_four_stages():
    with pytest.raises(MeasureError):
        divider.ripple_delay(CK, GCLK, STAGES[:3], [0.8])


# supply power and clock pin load

def clock_pin(capacitance, clock_hz=3.2e9, vdd=1.2, cycles=20, points=400):
    """A sine clock on a pure capacitance, and the current it draws."""
    t = np.linspace(0.0, cycles / clock_hz, cycles * points + 1)
    voltage = vdd / 2 * (1 - np.cos(2 * np.pi * clock_hz * t))
    current = capacitance * vdd / 2 * 2 * np.pi * clock_hz * np.sin(2 * np.pi * clock_hz * t)
    return t, current, voltage


def test_pin_capacitance_of_a_known_capacitor():
    t, current, voltage = clock_pin(10e-15)
    assert divider.pin_capacitance(t, current, voltage, 0.0, t[-1], 3.2e9) == pytest.approx(
        10e-15, rel=0.01)


def test_pin_capacitance_follows_the_clock_given():
    t, current, voltage = clock_pin(10e-15)
    assert divider.pin_capacitance(t, current, voltage, 0.0, t[-1], 6.4e9) == pytest.approx(
        5e-15, rel=0.01)


def test_pin_capacitance_refuses_a_still_clock():
    t, current, voltage = clock_pin(10e-15)
    with pytest.raises(MeasureError):
        divider.pin_capacitance(t, current, 0 * voltage + 0.6, 0.0, t[-1], 3.2e9)


def test_supply_power_takes_the_source_current_as_negative_when_delivering():
    t = np.linspace(0.0, 10e-9, 101)
    assert divider.supply_power(t, -1e-3 * np.ones_like(t), 1.2, 2e-9, 8e-9) == pytest.approx(1.2e-3)
    assert divider.supply_power(t, 1e-3 * np.ones_like(t), 1.2, 2e-9, 8e-9) == pytest.approx(-1.2e-3)


def test_supply_power_refuses_a_window_without_samples():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError):
        divider.supply_power(t, np.ones_like(t), 1.2, 20e-9, 30e-9)


# divide by 16

def clock_and_div(delay=1.1e-9, rises=70, period=312.5e-12):
    clock = period * np.arange(rises)
    return clock, clock[5::16] + delay


def test_divide_errors_of_a_perfect_divider():
    clock, div = clock_and_div()
    assert divider.divide_errors(clock, div, 0.0, clock[-1]) == 0


def test_divide_errors_of_a_missing_edge():
    # one div period of 32 clocks and one div rise short
    clock, div = clock_and_div()
    assert divider.divide_errors(clock, np.delete(div, 1), 0.0, clock[-1]) == 2


def test_divide_errors_of_a_divider_that_never_toggles():
    clock, _ = clock_and_div()
    assert divider.divide_errors(clock, [], 0.0, clock[-1]) == 4


def test_divide_errors_of_a_divide_by_8():
    clock, _ = clock_and_div()
    assert divider.divide_errors(clock, clock[3::8] + 1e-10, 0.0, clock[-1]) == 8


def test_divide_errors_needs_two_div_periods_of_clock():
    clock, div = clock_and_div(rises=30)
    with pytest.raises(MeasureError):
        divider.divide_errors(clock, div, 0.0, clock[-1])
    with pytest.raises(MeasureError):
        divider.divide_errors(clock[::-1], div, 0.0, clock[0])
