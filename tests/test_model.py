import json

import numpy as np
import pytest

from sanderling import model
from sanderling.model import Dac, Jitter, Model, ModelError, Ring

UNIT = 0.667e-6
TABLE_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)


def binary_dac(base=38e-6, unit=UNIT):
    return Dac(base, [unit * 2 ** bit for bit in range(6)])


def power_law_model(exponent=0.72, reference_code=20, reference_hz=800e6, dac=None):
    """A ring following I to the given power, through the frequency at reference_code."""
    dac = dac or binary_dac()
    currents = [dac.current(code) for code in TABLE_CODES]
    scale = reference_hz / dac.current(reference_code) ** exponent
    return Model(dac, Ring(currents, [scale * current ** exponent for current in currents]))


# DAC

def test_dac_superposes_bit_currents():
    dac = Dac.from_codes({0: 10e-6, 1: 11e-6, 2: 12.1e-6, 4: 14e-6, 8: 18e-6, 16: 26e-6, 32: 42e-6})
    assert dac.bits == pytest.approx([1e-6, 2.1e-6, 4e-6, 8e-6, 16e-6, 32e-6])
    # 37 = 32 + 4 + 1
    assert dac.current(37) == pytest.approx(10e-6 + 32e-6 + 4e-6 + 1e-6)
    assert dac.current(0) == pytest.approx(10e-6)


def test_dac_rejects_bad_codes_and_tables():
    dac = binary_dac()
    for code in (-1, 64, 2.5):
        with pytest.raises(ModelError):
            dac.current(code)
    with pytest.raises(ModelError):
        Dac(10e-6, [1e-6] * 5)
    with pytest.raises(ModelError):
        Dac(-1e-6, [1e-6] * 6)
    with pytest.raises(ModelError):
        Dac(10e-6, [1e-6] * 5 + [float("nan")])


# RING

def test_ring_follows_a_power_law_between_its_points():
    currents = np.linspace(40e-6, 80e-6, 9)
    ring = Ring(currents, 1e9 * (currents / 60e-6) ** 0.72)
    for current in (41e-6, 47.3e-6, 60e-6, 79.9e-6):
        assert ring.frequency(current) == pytest.approx(1e9 * (current / 60e-6) ** 0.72, rel=1e-9)


def test_ring_points_in_either_order():
    forward = Ring([40e-6, 60e-6, 80e-6], [700e6, 850e6, 1000e6])
    backward = Ring([80e-6, 60e-6, 40e-6], [1000e6, 850e6, 700e6])
    assert forward.frequency(50e-6) == pytest.approx(backward.frequency(50e-6))
    assert forward.frequency(60e-6) == pytest.approx(850e6)


def test_ring_rejects_bad_tables_and_currents_outside():
    ring = Ring([40e-6, 80e-6], [700e6, 1000e6])
    with pytest.raises(ModelError):
        ring.frequency(30e-6)
    with pytest.raises(ModelError):
        ring.frequency(81e-6)
    with pytest.raises(ModelError):
        Ring([40e-6, 40e-6], [700e6, 800e6])
    with pytest.raises(ModelError):
        Ring([40e-6], [700e6])
    with pytest.raises(ModelError):
        Ring([40e-6, 80e-6], [700e6, -1.0])


# SEARCH

def test_count_of_800_mhz_is_128():
    assert model.count(800e6) == pytest.approx(128.0)
    assert model.count(400e6) == pytest.approx(64.0)
    assert model.TARGET_HZ == pytest.approx(800e6)


def test_search_decides_at_128_and_a_half():
    # 700 + 5 * 20 = 800 MHz counts 128.0, code 21 counts 128.8 and is fast
    code, trials = model.search(lambda code: 700e6 + 5e6 * code)
    assert code == 20
    assert [trial for trial, _ in trials] == [32, 16, 24, 20, 22, 21]
    # 128.4 counts is kept, 128.6 cleared, though both would count 128 or 129
    assert model.search(lambda code: 803.125e6 - 0.625e6 if code == 63 else 0.0)[0] == 63
    assert model.search(lambda code: 803.125e6 + 0.625e6 if code == 63 else 0.0)[0] == 62


def test_offset_adds_to_each_count():
    law = lambda code: 700e6 + 5e6 * code  # noqa: E731
    assert model.search(law, offset=lambda trial: -1.0)[0] == 21
    assert model.search(law, offset=lambda trial: +1.0)[0] == 19


def test_logic_count_follows_the_phase():
    assert model.counted(128.3, 0.5) == 128
    assert model.counted(128.3, 0.8) == 129
    assert model.counted(128.0, 0.99) == 128


def test_logic_search_lands_on_either_code_of_the_band():
    law = lambda code: 700e6 + 5e6 * code  # noqa: E731
    # code 21 counts 128.8: phase 0.1 counts 128 and keeps it, phase 0.5 counts 129
    assert model.logic_search(law, [0.5] * 5 + [0.1]) == 21
    assert model.logic_search(law, [0.5] * 6) == 20


def test_phase_sweep_stays_within_one_code_and_repeats():
    # code 20 counts 128.32, so the logic keeps it or not with the phase
    realistic = power_law_model(reference_hz=802e6)
    swept = realistic.phase_sweep(runs=500, seed=3)
    landed = realistic.calibrate()["code"]
    assert np.all(np.abs(swept - landed) <= 1)
    assert len(set(swept.tolist())) > 1
    assert np.array_equal(swept, realistic.phase_sweep(runs=500, seed=3))


# JITTER

def test_jitter_accumulates_white_in_power_and_slow_in_amplitude():
    white = Jitter(white_s=1e-12)
    # 256 periods in a window: 16 ps, times 400 MHz divided cycles
    assert white.accumulated(800e6) == pytest.approx(16e-12)
    assert white.count_sigma(800e6) == pytest.approx(16e-12 * 400e6)
    slow = Jitter(slow_s=1e-12)
    assert slow.accumulated(800e6) == pytest.approx(256e-12)
    assert slow.frequency_sigma(800e6) == pytest.approx(800e6 * 256e-12 / 320e-9)
    with pytest.raises(ModelError):
        Jitter(-1e-12)


# MODEL

def test_model_lands_where_its_law_crosses_the_decision():
    law = power_law_model(reference_code=20)
    predicted = law.calibrate()
    assert predicted["code"] == 20
    assert predicted["frequency_hz"] == pytest.approx(800e6, rel=1e-6)
    steps = law.steps()
    assert len(steps) == 63 and min(steps) > 0


def test_linear_supply_and_temperature_figures():
    law = power_law_model()
    law.supply_per_v, law.temperature_per_c = -0.5, 2e-4
    assert law.supply_span() == pytest.approx(6.0)
    assert law.temperature_drift() == pytest.approx(100 * 2e-4 * 58)
    law.supply_per_v, law.temperature_per_c = 0.5, -2e-4
    assert law.supply_span() == pytest.approx(6.0)
    assert law.temperature_drift() == pytest.approx(100 * 2e-4 * 58)


def test_record_round_trip_and_garbled_records(tmp_path):
    law = power_law_model()
    law.jitter = Jitter(1e-12, 2e-12)
    law.save(tmp_path / "model.json")
    again = Model.load(tmp_path / "model.json")
    assert again.table() == pytest.approx(law.table())
    assert again.jitter.slow == pytest.approx(2e-12)

    (tmp_path / "garbled.json").write_text("{not json")
    with pytest.raises(ModelError):
        Model.load(tmp_path / "garbled.json")
    data = json.loads((tmp_path / "model.json").read_text())
    del data["ring"]
    (tmp_path / "short.json").write_text(json.dumps(data))
    with pytest.raises(ModelError):
        Model.load(tmp_path / "short.json")
    with pytest.raises(ModelError):
        Model.load(tmp_path / "missing.json")


# TRACKER

def linear_model(step_hz=5e6, base_hz=700e6, scale=1.0):
    """An exactly binary DAC under a ring table of scale (base_hz + step_hz code)."""
    dac = binary_dac()
    currents = [dac.current(code) for code in TABLE_CODES]
    return Model(dac, Ring(currents, [scale * (base_hz + step_hz * code) for code in TABLE_CODES]))


def test_track_count_over_two_oscillator_periods():
    assert model.track_count(800e6, 1e6) == pytest.approx(800.0)
    assert model.track_count(400e6, 2e6) == pytest.approx(200.0)


def test_hysteresis_for_a_count_step():
    # 10 counts need H = 6, 11 counts H = 7
    assert model.hysteresis_for(10e6, 1e6) == 6
    assert model.hysteresis_for(11e6, 1e6) == 7
    assert model.hysteresis_for(11e6, 2e6) == 4
    for step, oscillator in ((0.0, 1e6), (-5e6, 1e6), (5e6, 0.0)):
        with pytest.raises(ModelError):
            model.hysteresis_for(step, oscillator)


def test_track_step_at_both_edges_of_the_band():
    # N0 800 and H 8: down above 807, up below 793
    assert model.track_step(807.0, 20, 800) == 0
    assert model.track_step(807.01, 20, 800) == -1
    assert model.track_step(793.0, 20, 800) == 0
    assert model.track_step(792.99, 20, 800) == 1
    assert model.track_step(900.0, 0, 800) == 0
    assert model.track_step(700.0, 63, 800) == 0
    # N0 1003 and H 9: down above 1011, up below 995
    assert model.track_step(1011.0, 20, 1003) == 0
    assert model.track_step(1011.01, 20, 1003) == -1
    assert model.track_step(995.0, 20, 1003) == 0
    assert model.track_step(994.99, 20, 1003) == 1
    with pytest.raises(ModelError):
        model.track_step(800.0, 64, 800)


@pytest.mark.parametrize("learned, band", [(0, 2), (127, 2), (128, 3), (640, 7), (691, 7), (800, 8), (836, 8),
                                           (1003, 9), (1023, 9), (1024, 10), (1100, 10), (2047, 17)])
def test_hysteresis_follows_n0(learned, band):
    assert model.hysteresis(learned) == band


@pytest.mark.parametrize("learned", [-1, 2048, 800.5, True, None, "800"])
def test_hysteresis_refuses_a_count_the_logic_cannot_hold(learned):
    with pytest.raises((ModelError, TypeError)):
        model.hysteresis(learned)


def test_track_step_reads_150_counts_either_side_unwrapped():
    # N0 1003 at slow: 150 counts fast must move down and 150 slow up, where
    # the difference modulo 256 would read -106 and +106
    assert model.track_step(1153.0, 30, 1003) == -1
    assert model.track_step(853.0, 30, 1003) == 1
    assert model.track_step(1003.0 + 150, 0, 1003) == 0
    # a window the counter cannot hold is refused
    for counted in (2047.0, 2100.0, -1.0):
        with pytest.raises(ModelError):
            model.track_step(counted, 30, 1003)


def test_window_count_is_the_difference_of_readings_modulo_2048():
    assert model.COUNT_SPAN == 2048
    assert model.window_count(100, 1103) == 1003
    # the counter wrapped between the two readings
    assert model.window_count(1500, 455) == 1003
    assert model.window_count(2047, 0) == 1
    for previous, reading in ((0, 2048), (-1, 5), (3.5, 5), (True, 5)):
        with pytest.raises(ModelError):
            model.window_count(previous, reading)


def test_shortest_pulse_holds_the_first_decision():
    # first edge at 1, the decision at edge 8, 8 periods after TRACK rises
    assert model.TRACK_PULSE_PERIODS == 8.5
    assert model.deciding_edges(model.TRACK_PULSE_PERIODS) == [8]
    assert model.deciding_edges(8) == [] and model.deciding_edges(5) == []
    assert model.deciding_edges(11.5) == [8, 11]
    assert model.shortest_pulse_s(1e6) == pytest.approx(8.5e-6)
    assert model.shortest_pulse_s(0.769e6) == pytest.approx(11.05e-6, rel=1e-3)
    for bad in (0.0, -1e6):
        with pytest.raises(ModelError):
            model.shortest_pulse_s(bad)
    with pytest.raises(ModelError):
        model.deciding_edges(0)


def test_track_walks_to_the_band_either_way():
    # 0.94 (700 + 5 k) first reaches 793 counts at k = 29 (794.3)
    code, path = model.track(lambda code: 0.94 * (700e6 + 5e6 * code), 20, 800, 1e6)
    assert code == 29 and path == list(range(20, 29))
    # 1.07 (700 + 5 k) is 807.85 counts at 11 and 802.5 at 10
    code, path = model.track(lambda code: 1.07 * (700e6 + 5e6 * code), 20, 800, 1e6)
    assert code == 10 and path == list(range(20, 10, -1))
    assert model.track(lambda code: 2e9, 3, 800, 1e6)[0] == 0


def test_track_fails_on_a_limit_cycle():
    # 19.85-count steps against a 14-count band: 794 counts at 20, 813.85 at 21
    with pytest.raises(ModelError):
        model.track(lambda code: 0.9925 * (400e6 + 20e6 * code), 20, 804, 1e6)


def test_band_follows_n0_in_the_walk():
    # Steps of 18 counts: 1074 counts at 20 and 1092 at 21. Against N0 1082
    # (H 10, down above 1091, up below 1073) code 21 moves down once and 20
    # rests; with a fixed H of 8 (up below 1075) the walk would turn back at 20.
    law = lambda code: 1e6 * (1074 + 18 * (code - 20))  # noqa: E731
    assert model.track(law, 21, 1082, 1e6) == (20, [21])


def test_tracked_code_scales_the_model_from_the_frozen_frequency():
    # the chain runs 752 MHz at code 20, 0.94 of the trim, so f(k) = 0.94 (700 + 5 k) MHz
    assert linear_model().tracked(20, 752e6, 800, 1e6)[0] == 29
    assert linear_model().tracked(20, 856e6, 800, 1e6)[0] == 10
    # a table 2% high everywhere predicts the same code, a steeper one does not
    assert linear_model(scale=1.02).tracked(20, 752e6, 800, 1e6)[0] == 29
    # 752 (660 + 7 k) / 800 reaches 793 counts at k = 27
    assert linear_model(7e6, 660e6).tracked(20, 752e6, 800, 1e6)[0] == 27


def test_frequency_at_a_point_follows_the_frozen_ratio():
    table = linear_model()
    # 752 MHz at code 20, so code 29 is 752 * 845 / 800
    assert table.frequency_at(29, 20, 752e6) == pytest.approx(794.3e6, rel=1e-4)
    assert table.frequency_at(20, 20, 752e6) == pytest.approx(752e6)
    assert linear_model(scale=1.02).frequency_at(29, 20, 752e6) == pytest.approx(794.3e6, rel=1e-4)
    assert linear_model(7e6, 660e6).frequency_at(29, 20, 752e6) == pytest.approx(752e6 * 863 / 800, rel=1e-4)
