import numpy as np
import pytest

from sanderling.measure import MeasureError, average, code_at, crossings, duty_cycle, frequency, steps


def square(frequency_hz, duty, cycles=40, points=200, delay=0.0, vdd=1.2):
    """A trapezoid clock with 5% edges, sampled unevenly like a simulator's output."""
    period = 1 / frequency_hz
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0], rng.uniform(0, cycles * period, cycles * points), [cycles * period])))
    phase = ((time - delay) / period) % 1
    edge = 0.05
    value = np.interp(phase, [0, edge, duty, duty + edge, 1], [0, 1, 1, 0, 0]) * vdd
    return time, value


def test_frequency_known_answer():
    time, value = square(800e6, 0.5)
    assert frequency(time, value, 0.6) == pytest.approx(800e6, rel=1e-3)


def test_frequency_tells_factor_of_two():
    time, value = square(400e6, 0.5)
    assert frequency(time, value, 0.6) == pytest.approx(400e6, rel=1e-3)


def test_duty_cycle_known_answer_and_sense():
    # edges are 5% of the period, so the mid-level crossing adds 0 on both sides
    time, value = square(800e6, 0.60)
    assert duty_cycle(time, value, 0.6) == pytest.approx(0.60, abs=2e-3)
    time, value = square(800e6, 0.40)
    assert duty_cycle(time, value, 0.6) == pytest.approx(0.40, abs=2e-3)


def test_crossings_edges_are_not_swapped():
    time = np.array([0, 1, 2, 3, 4.0])
    value = np.array([0, 1, 1, 0, 0.0])
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([2.5])
    assert crossings(time, value, 0.5, "both") == pytest.approx([0.5, 2.5])


def test_average_of_ramp():
    time = np.linspace(0, 1, 11)
    assert average(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0)
    assert average(time, 2 * time, 0.5, 1.0) == pytest.approx(1.5)


def test_code_reads_msb_first():
    time = np.array([0.0, 1.0])
    high, low = np.array([1.0, 1.0]), np.array([0.0, 0.0])
    assert code_at(time, [high, low, low, low, low, low], 0.5, 0.5) == 32
    assert code_at(time, [low, low, low, low, low, high], 0.5, 0.5) == 1


def test_steps_pick_worst_in_both_orders():
    assert steps([1, 2, 5, 6]) == (3, 1)
    assert steps([1, 4, 5, 7]) == (3, 1)
    assert steps([10, 12, 11, 20]) == (9, -1)
    assert steps([10, 19, 18, 20]) == (9, -1)


def test_missing_or_garbled_input_fails():
    with pytest.raises(MeasureError):
        frequency([0.0, 1.0], [0.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        frequency([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(MeasureError):
        average([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)
    with pytest.raises(MeasureError):
        steps([1.0])
    with pytest.raises(MeasureError):
        steps([1.0, float("nan")])
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "sideways")
