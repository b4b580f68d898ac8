import numpy as np
import pytest

from sanderling import tracking
from sanderling.measure import MeasureError

VDD = 1.2


def run(codes, step_us=2.0, done_us=2.0, stop_us=12.0, base_hz=780e6, per_code_hz=10e6):
    """A run whose code changes every step_us after DONE, the clock following the code."""
    time = np.arange(0, stop_us * 1e-6, 20e-12)
    index = np.clip(((time - done_us * 1e-6) // (step_us * 1e-6)).astype(int), 0, len(codes) - 1)
    code = np.array(codes)[index]
    speed = base_hz + per_code_hz * code
    phase = np.cumsum(speed) * 20e-12
    wave = {"time": time, "v(clkout)": VDD * ((phase % 1) < 0.5), "v(done)": VDD * (time > done_us * 1e-6),
            "v(vdd)": np.full(time.size, VDD)}
    for bit, pin in enumerate(reversed(tracking.CODE_PINS)):
        wave[pin] = VDD * ((code >> bit) & 1)
    return wave


def test_record_follows_the_code_and_the_clock():
    done, rows = tracking.record(run([14, 15, 16, 16, 16]), VDD / 2)
    assert done == pytest.approx(2e-6, abs=1e-9)
    found = tracking.figures(done, rows)
    assert found["calibrated_code"] == 14 and found["settled_code"] == 16
    assert found["calibrated_mhz"] == pytest.approx(920, abs=0.5)
    assert found["settled_mhz"] == pytest.approx(940, abs=0.5)
    assert found["code_changes"] == 2
    assert found["last_change_us"] == pytest.approx(6.05, abs=0.25)


def test_record_follows_a_code_moving_down():
    found = tracking.figures(*tracking.record(run([16, 15, 14, 14, 14]), VDD / 2))
    assert found["settled_code"] == 14 and found["calibrated_code"] == 16


def test_a_code_still_moving_at_the_end_fails():
    with pytest.raises(MeasureError):
        tracking.figures(*tracking.record(run([14, 15, 16, 17, 18], stop_us=11.0), VDD / 2))


def test_a_run_without_done_fails():
    wave = run([14])
    wave["v(done)"] = np.zeros(wave["time"].size)
    with pytest.raises(MeasureError):
        tracking.record(wave, VDD / 2)
