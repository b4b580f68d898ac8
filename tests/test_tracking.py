import numpy as np
import pytest

from sanderling import tracking
from sanderling.measure import MeasureError
from sanderling.waveform import WaveformError, bit_at, read_vcd

VDD = 1.2
GATE = "v(xdut.count_gate)"


def run(codes, step_us=2.0, done_us=2.0, stop_us=14.0, ramp_us=4.5, base_hz=780e6, per_code_hz=10e6):
    """A run like the tracking deck's, its windows step_us long, the clock following the code.

    The count gate rises 0.1 us after DONE and every step_us after that; the
    code takes the next value of codes at each rise from the third on, as the
    tracker moves it, and the supply drops by 0.12 V at ramp_us.
    """
    time = np.arange(0, stop_us * 1e-6, 20e-12)
    since = (time - (done_us + 0.1) * 1e-6) / (step_us * 1e-6)
    index = np.clip(np.floor(since).astype(int) - 1, 0, len(codes) - 1)
    code = np.array(codes)[index]
    speed = base_hz + per_code_hz * code
    phase = np.cumsum(speed) * 20e-12
    wave = {"time": time, "v(clkout)": VDD * ((phase % 1) < 0.5), "v(done)": VDD * (time > done_us * 1e-6),
            "v(vdd)": np.where(time < ramp_us * 1e-6, VDD, VDD - 0.12),
            GATE: VDD * ((since >= 0) & (since % 1 < 2 / 3))}
    for bit, pin in enumerate(reversed(tracking.CODE_PINS)):
        wave[pin] = VDD * ((code >> bit) & 1)
    return wave


def test_record_follows_the_code_and_the_clock():
    taken = tracking.record(run([14, 15, 16, 16, 16]), VDD / 2)
    assert taken["done"] == pytest.approx(2e-6, abs=1e-9)
    assert taken["decisions"][:3] == pytest.approx([2.1e-6, 4.1e-6, 6.1e-6], abs=1e-9)
    found = tracking.figures(taken)
    assert found["calibrated_code"] == 14 and found["settled_code"] == 16
    assert found["calibrated_mhz"] == pytest.approx(920, abs=0.5)
    assert found["settled_mhz"] == pytest.approx(940, abs=0.5)
    assert found["code_changes"] == 2
    assert found["last_change_us"] == pytest.approx(8.1, abs=0.25)
    assert found["n0_learned_us"] == pytest.approx(4.1, abs=1e-3)
    assert found["ramp_start_us"] == pytest.approx(4.5, abs=1e-3)
    assert found["windows_held"] == 2


def test_record_gives_the_clock_s_span_and_its_time_outside_the_band():
    found = tracking.figures(tracking.record(run([1, 2, 3, 3, 3], base_hz=770e6, per_code_hz=4e6), VDD / 2))
    assert found["lowest_mhz"] == pytest.approx(774, abs=0.5)
    assert found["highest_mhz"] == pytest.approx(782, abs=0.5)
    assert found["outside_band_us"] == pytest.approx(4.0, abs=0.3)   # code 1 from DONE to the third rise


def test_record_follows_a_code_moving_down():
    found = tracking.figures(tracking.record(run([16, 15, 14, 14, 14], ramp_us=5.0), VDD / 2))
    assert found["settled_code"] == 14 and found["calibrated_code"] == 16


def test_a_code_still_moving_at_the_end_fails():
    with pytest.raises(MeasureError):
        tracking.figures(tracking.record(run([14, 15, 16, 17, 18], stop_us=11.0, ramp_us=5.0), VDD / 2))


def test_a_ramp_before_n0_is_learned_fails():
    with pytest.raises(MeasureError):
        tracking.figures(tracking.record(run([14, 15, 16, 16, 16], ramp_us=3.0), VDD / 2))


def test_a_run_without_a_ramp_fails():
    with pytest.raises(MeasureError):
        tracking.record(run([14, 15, 16, 16, 16], ramp_us=20.0), VDD / 2)


def test_a_run_without_windows_fails():
    wave = run([14])
    wave[GATE] = np.zeros(wave["time"].size)
    with pytest.raises(MeasureError):
        tracking.record(wave, VDD / 2)


def test_a_run_without_done_fails():
    wave = run([14])
    wave["v(done)"] = np.zeros(wave["time"].size)
    with pytest.raises(MeasureError):
        tracking.record(wave, VDD / 2)


VCD = """$date December 25, 2026 $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! n2 $end
$var wire 1 " n1 $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#1000000
1"
#2000000
0"
1!
#3000000
x"
"""


def test_a_vcd_of_event_nodes_gives_each_bit_in_time(tmp_path):
    path = tmp_path / "counter.vcd"
    path.write_text(VCD)
    lines = read_vcd(path, ["n2", "n1"])
    assert bit_at(lines["n1"], 1.5e-9) == 1 and bit_at(lines["n2"], 1.5e-9) == 0
    assert bit_at(lines["n1"], 2.5e-9) == 0 and bit_at(lines["n2"], 2.5e-9) == 1
    with pytest.raises(WaveformError):
        bit_at(lines["n1"], 3.5e-9)


def test_a_vcd_without_a_node_or_with_an_unread_line_fails(tmp_path):
    path = tmp_path / "counter.vcd"
    path.write_text(VCD)
    with pytest.raises(WaveformError):
        read_vcd(path, ["n3"])
    path.write_text(VCD + "b101 !\n")
    with pytest.raises(WaveformError):
        read_vcd(path, ["n1"])


def test_a_run_cut_short_is_read_without_rest_and_says_so(tmp_path):
    taken = tracking.record(run([14, 15, 16, 17, 18], stop_us=11.0, ramp_us=5.0), VDD / 2)
    found = tracking.write(taken, tmp_path / "tracking", "a test run", rest=False)
    assert found["windows_held"] == 0
    assert "does not show the code at rest" in (tmp_path / "tracking.rst").read_text()
    assert (tmp_path / "tracking.png").is_file()
