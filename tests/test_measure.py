import itertools
import math

import numpy as np
import pytest

from coqlo.measure import MeasureError, crossings, drift, duty_cycle, frequency, period, supply_span

HIGH = 1.8
RAMP = 10e-9


def clock(rises, falls, stop, step=1e-9):
    """A 0 to 1.8 V clock with 10 ns linear edges centred on the given times."""
    corners = [(0.0, 0.0)]
    for time, low_to_high in sorted([(rise, True) for rise in rises] + [(fall, False) for fall in falls]):
        before, after = (0.0, HIGH) if low_to_high else (HIGH, 0.0)
        corners += [(time - RAMP / 2, before), (time + RAMP / 2, after)]
    corners.append((stop, corners[-1][1]))
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, *zip(*corners))


# 100 kHz at 30% duty after a first period of 12 us
RISES = [0.5e-6, 12.5e-6, 22.5e-6, 32.5e-6, 42.5e-6]
FALLS = [rise + 3e-6 for rise in RISES]


@pytest.fixture
def waveform():
    return clock(RISES, FALLS, 50e-6)


# Crossings

def test_crossings_land_on_edge_centres(waveform):
    assert crossings(*waveform, HIGH / 2, "rise") == pytest.approx(RISES, abs=1e-13)
    assert crossings(*waveform, HIGH / 2, "fall") == pytest.approx(FALLS, abs=1e-13)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, -1.0])
    assert crossings(time, values, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(time, values, 0.25, "fall") == pytest.approx([1.75])
    assert crossings(time, values, -0.5, "fall") == pytest.approx([2.5])


def test_sine_frequency_is_found_to_a_ppm():
    time = np.arange(0.0, 100e-6, 20e-9)
    values = 0.3 + 0.3 * np.sin(2 * math.pi * 98.7e3 * time + 0.4)
    assert frequency(time, values, 0.3, skip=1) == pytest.approx(98.7e3, rel=1e-6)


# Period, frequency and duty cycle

def test_period_skips_the_first_edges(waveform):
    assert period(*waveform, HIGH / 2, skip=1) == pytest.approx(10e-6, rel=1e-9)
    assert period(*waveform, HIGH / 2, skip=0) == pytest.approx(10.5e-6, rel=1e-9)
    assert period(*waveform, HIGH / 2, skip=0, periods=1) == pytest.approx(12e-6, rel=1e-9)
    assert period(*waveform, HIGH / 2, skip=2, periods=2) == pytest.approx(10e-6, rel=1e-9)


def test_frequency_counts_rising_edges_only(waveform):
    assert frequency(*waveform, HIGH / 2, skip=1) == pytest.approx(100e3, rel=1e-9)


def test_duty_cycle_is_high_time(waveform):
    assert duty_cycle(*waveform, HIGH / 2, skip=1) == pytest.approx(30.0, abs=1e-6)
    inverted = (waveform[0], HIGH - waveform[1])
    assert duty_cycle(*inverted, HIGH / 2, skip=1) == pytest.approx(70.0, abs=1e-6)


def test_duty_cycle_needs_one_fall_per_period():
    # The glitch touches the level from above, so it falls twice between two rises
    time = np.arange(10.0)
    values = np.array([0.0, 1.0, 0.5, 1.0, 0.5, 0.0, 1.0, 0.0, 1.0, 0.0])
    with pytest.raises(MeasureError, match="2 falling edges"):
        duty_cycle(time, values, 0.5, skip=0)
    assert duty_cycle(time, values, 0.5, skip=1) == pytest.approx(50.0)


def test_too_few_edges_fail(waveform):
    with pytest.raises(MeasureError, match="rising edges"):
        period(*waveform, HIGH / 2, skip=1, periods=4)
    with pytest.raises(MeasureError, match="rising edges"):
        period(*waveform, HIGH / 2, skip=4)
    with pytest.raises(MeasureError, match="rising edges"):
        frequency(*waveform, 2 * HIGH)


@pytest.mark.parametrize("time, values", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    (["0", "one", "2"], [0.0, 1.0, 0.0]),
    ([0.0], [0.0]),
])
def test_garbled_waveforms_fail(time, values):
    with pytest.raises(MeasureError):
        crossings(time, values, 0.5)


def test_unknown_edge_fails(waveform):
    with pytest.raises(MeasureError, match="edge"):
        crossings(*waveform, 0.9, "up")


# Drift

POINTS = [(27, 1.8, 100.0), (105, 1.98, 101.0), (-40, 1.62, 98.0), (27, 1.62, 99.5)]


@pytest.mark.parametrize("order", list(itertools.permutations(range(len(POINTS)))))
def test_drift_picks_highest_and_lowest_in_any_order(order):
    result = drift([POINTS[index] for index in order])
    assert result.reference == 100.0
    assert result.highest == pytest.approx(1.0)
    assert result.highest_at == (105, 1.98)
    assert result.lowest == pytest.approx(-2.0)
    assert result.lowest_at == (-40, 1.62)
    assert result.percent[27, 1.62] == pytest.approx(-0.5)


def test_drift_is_taken_from_the_reference_point():
    result = drift([(27, 1.8, 50.0), (105, 1.8, 100.0)])
    assert result.highest == pytest.approx(100.0)
    assert result.lowest == pytest.approx(0.0)


def test_drift_reference_can_be_moved():
    result = drift(POINTS, reference=(105, 1.98))
    assert result.highest == pytest.approx(0.0)
    assert result.lowest == pytest.approx(100 * (98 / 101 - 1))


@pytest.mark.parametrize("points, message", [
    ([(105, 1.98, 101.0), (-40, 1.62, 98.0)], "reference"),
    ([(27, 1.8, 100.0), (27, 1.8, 101.0)], "two points"),
    ([(27, 1.8, 100.0), (105, 1.98, math.nan)], "NaN"),
    ([(27, 1.8, math.nan)], "NaN"),
    ([(27, 1.8, 100.0), (105, 1.98)], "not a"),
    ([(27, 1.8, 100.0), (105, 1.98, "fast")], "not a"),
    ([(27, 1.8, 100.0), None], "not a"),
    ([(27, 1.8, 0.0)], "positive"),
    ([], "reference"),
])
def test_bad_drift_points_fail(points, message):
    with pytest.raises(MeasureError, match=message):
        drift(points)


# Supply span

SPAN_POINTS = [(-40, 1.62, 99.0), (-40, 1.8, 100.0), (-40, 1.98, 100.2),
               (27, 1.62, 100.1), (27, 1.8, 100.0), (27, 1.98, 99.9)]


@pytest.mark.parametrize("order", [range(6), reversed(range(6)), [3, 0, 5, 1, 4, 2]])
def test_supply_span_is_the_widest_temperature(order):
    result = supply_span([SPAN_POINTS[index] for index in order])
    assert result.percent == pytest.approx(1.2)
    assert result.temperature == -40


def test_supply_span_is_taken_from_the_nominal_supply():
    result = supply_span([(105, 1.62, 49.0), (105, 1.8, 50.0)])
    assert result.percent == pytest.approx(2.0)
    assert result.temperature == 105


@pytest.mark.parametrize("points, message", [
    ([(27, 1.62, 100.0), (27, 1.98, 101.0)], "1.8 V"),
    ([(27, 1.8, 100.0)], "another supply"),
    ([(27, 1.8, 100.0), (27, 1.8, 100.5)], "two points"),
    ([(27, 1.8, 100.0), (27, 1.62, "slow")], "not a"),
    ([(27, 1.8, 100.0), (27, 1.62, math.inf)], "NaN"),
    ([], "no points"),
])
def test_bad_supply_points_fail(points, message):
    with pytest.raises(MeasureError, match=message):
        supply_span(points)
