import numpy as np
import pytest

from sanderling import rcosc
from sanderling.measure import MeasureError
from sanderling.trim import SimulationError

VDD = 1.2
ON_AT = 100e-9


def clock(rises, duty=0.5, period=1e-6, stop=None, points=20000, edge=2e-9):
    """RCCLK low until each rise, high for duty of a period after it, sampled unevenly."""
    stop = rises[-1] + period if stop is None else stop
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate(([0.0], rng.uniform(0, stop, points), [stop])))
    value = np.zeros_like(time)
    for rise in rises:
        fall = rise + duty * period
        value = np.maximum(value, np.interp(time, [rise, rise + edge, fall, fall + edge], [0, VDD, VDD, 0],
                                            left=0, right=0))
    enable = np.interp(time, [0, ON_AT, ON_AT + 0.1e-9, stop], [0, 0, VDD, VDD])
    return time, value, enable


# OSCILLATION

def test_frequency_read_from_the_second_rise():
    # the first period after start-up is 0.9 us, every later one 1 us
    rises = [0.6e-6, 1.5e-6, 2.5e-6, 3.5e-6, 4.5e-6]
    time, value, enable = clock(rises)
    found = rcosc.oscillation(time, value, enable, VDD / 2)
    assert found["frequency"] == pytest.approx(1e6, rel=1e-4)
    assert found["first"] == pytest.approx(0.6e-6 + 1e-9, abs=1e-10)
    assert found["on"] == pytest.approx(ON_AT, abs=0.5e-9)


def test_frequency_tells_factor_of_two():
    rises = [0.6e-6, 2.6e-6, 4.6e-6, 6.6e-6]
    time, value, enable = clock(rises, period=2e-6)
    assert rcosc.oscillation(time, value, enable, VDD / 2)["frequency"] == pytest.approx(0.5e6, rel=1e-4)


def test_start_is_a_rising_edge():
    # at 30% duty the first fall comes 0.3 us after the first rise
    rises = [0.6e-6, 1.6e-6, 2.6e-6, 3.6e-6]
    time, value, enable = clock(rises, duty=0.3)
    found = rcosc.oscillation(time, value, enable, VDD / 2)
    assert found["first"] == pytest.approx(0.6e-6 + 1e-9, abs=1e-10)


def test_too_few_periods_fail():
    time, value, enable = clock([0.6e-6, 1.6e-6, 2.6e-6])
    with pytest.raises(MeasureError):
        rcosc.oscillation(time, value, enable, VDD / 2)


def test_missing_on_edge_fails():
    time, value, _ = clock([0.6e-6, 1.6e-6, 2.6e-6, 3.6e-6])
    with pytest.raises(MeasureError):
        rcosc.oscillation(time, value, np.zeros_like(time), VDD / 2)


def test_clock_running_before_on_fails():
    time, value, enable = clock([0.05e-6, 0.6e-6, 1.6e-6, 2.6e-6, 3.6e-6], duty=0.02)
    with pytest.raises(MeasureError):
        rcosc.oscillation(time, value, enable, VDD / 2)


def test_clock_stuck_high_fails():
    time, _, enable = clock([0.6e-6, 1.6e-6, 2.6e-6, 3.6e-6])
    with pytest.raises(MeasureError):
        rcosc.oscillation(time, np.full_like(time, VDD), enable, VDD / 2)


# DRIFT

def test_drift_picks_the_worst_in_both_orders():
    low_first = {rcosc.NOMINAL: 1.0e6, (1.08, 27): 0.993e6, (1.32, 27): 1.004e6}
    high_first = {rcosc.NOMINAL: 1.0e6, (1.08, 27): 1.004e6, (1.32, 27): 0.993e6}
    assert rcosc.drift(low_first) == (pytest.approx(0.7), (1.08, 27))
    assert rcosc.drift(high_first) == (pytest.approx(0.7), (1.32, 27))
    assert rcosc.drift({rcosc.NOMINAL: 1.0e6, (1.2, 85): 1.007e6})[0] == pytest.approx(0.7)


def test_drift_needs_the_nominal_point():
    with pytest.raises(MeasureError):
        rcosc.drift({(1.08, 27): 1.0e6})


# GATE LINE AND DELAY

def test_kick_is_the_largest_distance_either_way():
    time = np.linspace(0, 1, 101)
    line = np.full_like(time, 0.389)
    line[40], line[60] = 0.3893, 0.3885
    assert rcosc.kick(time, line, 0.389, 0.2, 0.8) == pytest.approx(0.5e-3)
    assert rcosc.kick(time, line, 0.389, 0.2, 0.5) == pytest.approx(0.3e-3)
    with pytest.raises(MeasureError):
        rcosc.kick(time, line, 0.389, 2, 3)


def test_delay_from_threshold_pass_to_edge():
    time = np.linspace(0, 2e-6, 20001)
    ramp = VDD - 1e6 * (time % 1e-6)              # 1 mV/ns from VDD, restarting each microsecond
    threshold = np.full_like(time, VDD - 0.5)     # passed at 0.5 and 1.5 us
    falls = [0.5e-6 + 8e-9, 1.5e-6 + 8e-9]
    value = np.full_like(time, VDD)
    for fall in falls:
        value[(time > fall) & (time < fall + 0.3e-6)] = 0
    found = rcosc.delays(time, ramp, threshold, value, VDD / 2, "fall", 0.1e-6, 1.9e-6)
    assert found == pytest.approx([8e-9, 8e-9], abs=2e-10)
    assert rcosc.delays(time, ramp, threshold, np.zeros_like(time), VDD / 2, "fall", 0.1e-6, 1.9e-6).size == 0


def test_delay_left_out_where_the_comparator_trips_early():
    # the first ramp is reset 6 mV above the threshold, the second passes it
    time = np.linspace(0, 2e-6, 20001)
    ramp = VDD - 1e6 * (time % 1e-6)
    ramp[time < 1e-6] = np.maximum(ramp[time < 1e-6], VDD - 0.494)
    threshold = np.full_like(time, VDD - 0.5)
    value = np.full_like(time, VDD)
    for fall in (0.494e-6 + 8e-9, 1.5e-6 + 12e-9):
        value[(time > fall) & (time < fall + 0.3e-6)] = 0
    found = rcosc.delays(time, ramp, threshold, value, VDD / 2, "fall", 0.1e-6, 1.9e-6)
    assert found == pytest.approx([12e-9], abs=2e-10)


# RUN FILES

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SimulationError):
        rcosc.measure(tmp_path / "120_27.dat", VDD)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "120_27.dat"
    path.write_text("time v(rcclk) v(on) v(irefg) i(vdd)\n0 0 0 0.389\n1e-9 0 x 0.389 0\n")
    with pytest.raises(SimulationError):
        rcosc.measure(path, VDD)


def test_waveform_without_oscillation_fails(tmp_path):
    path = tmp_path / "120_27.dat"
    rows = ["time v(rcclk) v(on) v(irefg) i(vdd)"]
    rows += [f"{when:g} 0 {VDD if when > ON_AT else 0} 0.389 -2e-5" for when in np.linspace(0, 5e-6, 501)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(SimulationError):
        rcosc.measure(path, VDD)


def test_deck_sets_point_and_edge():
    text = rcosc.deck("108_m20", "h.spice", "n.spice", 1.08, -20)
    assert ".temp -20" in text and "VDD vdd 0 1.08" in text
    assert "pwl(0 0 1e-07 0 1.001e-07 1.08)" in text
    assert "wrdata 108_m20.dat v(rcclk) v(on) v(irefg) i(vdd)" in text
    assert rcosc.name_of(1.32, 85) == "132_85" and rcosc.name_of(1.2, -20) == "120_m20"
    with pytest.raises(ValueError):
        rcosc.deck("p", "h.spice", "n.spice", 1.2, 27, stop=50e-9)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert rcosc.main() == 1


# REPEATED RUNS

def fake_runs(monkeypatch, outcomes):
    """rcosc.run stand-in: each call takes the next outcome, 'collapse', 'error' or 'ok', and notes the ceiling."""
    ceilings = []

    def run(folder, name, text):
        ceilings.append(float(text.split(".tran ")[1].split()[0]))
        outcome = outcomes[len(ceilings) - 1]
        log = "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n" if outcome == "collapse" else "\n"
        (folder / f"{name}.log").write_text(log)
        if outcome != "ok":
            raise SimulationError(f"ngspice failed on {name}")

    monkeypatch.setattr(rcosc, "run", run)
    monkeypatch.setattr(rcosc, "measure", lambda path, supply, probes=(): (None, {"frequency": 1e6}))
    return ceilings


def test_collapsed_run_repeated_lower(tmp_path, monkeypatch):
    ceilings = fake_runs(monkeypatch, ["collapse", "collapse", "ok"])
    repeats = []
    assert rcosc.frequency(tmp_path, "h", "n", 1.2, 27, repeats) == 1e6
    assert ceilings == [1e-9, 0.8e-9, 0.6e-9]
    assert repeats == ["120_27", "120_27"]


def test_other_failure_not_repeated(tmp_path, monkeypatch):
    ceilings = fake_runs(monkeypatch, ["error", "ok"])
    with pytest.raises(SimulationError):
        rcosc.frequency(tmp_path, "h", "n", 1.2, 27)
    assert ceilings == [1e-9]


def test_third_collapse_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, ["collapse", "collapse", "collapse"])
    with pytest.raises(SimulationError):
        rcosc.frequency(tmp_path, "h", "n", 1.2, 27)
