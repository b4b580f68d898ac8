import numpy as np
import pytest

from sanderling import post
from sanderling.measure import MeasureError
from sanderling.waveform import WaveformError, read_wrdata


def clock(time, frequency_hz, vdd=1.2):
    return vdd * (((time * frequency_hz) % 1) < 0.5)


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, data)


def test_calibrate_known_run(tmp_path):
    # Release at 25 ns, code 32 until 600 ns at 900 MHz, code 48 until 1 us,
    # then done with code 40 at 810 MHz and 0.5 mA from the supply.
    vdd = 1.2
    time = np.arange(0, 2e-6, 5e-12)
    code = np.where(time < 100e-9, 0, np.where(time < 600e-9, 32, np.where(time < 1e-6, 48, 40)))
    speed = np.where(time < 1e-6, 900e6, 810e6)
    phase = np.cumsum(speed) * 5e-12
    columns = {"time": time, "v(clkout)": vdd * ((phase % 1) < 0.5),
               "v(done)": vdd * (time > 1.2e-6), "v(rst_n)": vdd * ((time < 5e-9) | (time > 25e-9)),
               "i(vdd)": np.full(time.size, -0.5e-3)}
    for bit in range(6):
        columns[f"v(code{bit})"] = vdd * ((code >> bit) & 1)
    write(tmp_path / "calibrate.dat", columns)
    figures = post.calibrate(tmp_path, vdd)
    assert figures["freq_mhz"] == pytest.approx(810, abs=0.5)
    assert figures["untrimmed_mhz"] == pytest.approx(900, abs=0.5)
    assert figures["done_us"] == pytest.approx(1.2 - 0.025, abs=1e-3)
    assert figures["done_rises"] == 1
    assert figures["code"] == 40
    assert figures["code_changes"] == 0
    assert figures["power_mw"] == pytest.approx(0.6, rel=1e-6)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.5)


def test_calibrate_without_done_gives_no_frequency(tmp_path):
    vdd = 1.2
    time = np.arange(0, 1e-6, 5e-12)
    columns = {"time": time, "v(clkout)": clock(time, 800e6), "v(done)": 0 * time,
               "v(rst_n)": vdd * ((time < 5e-9) | (time > 25e-9)), "i(vdd)": 0 * time - 1e-4}
    for bit in range(6):
        columns[f"v(code{bit})"] = 0 * time
    write(tmp_path / "calibrate.dat", columns)
    figures = post.calibrate(tmp_path, vdd)
    assert figures["done_rises"] == 0
    assert "freq_mhz" not in figures and "done_us" not in figures


def test_code_frequencies_read_every_code(tmp_path):
    vdd = 1.2
    time = np.arange(0, 9e-9, 5e-12)
    for code in range(64):
        phase = (700e6 + 10e6 * code) * time
        clock = vdd * ((phase % 1) < 0.5)
        rows = "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, clock))
        (tmp_path / f"steps_{code}").write_text(" time v(clkout)\n" + rows + "\n")
    found = post.code_frequencies(tmp_path, vdd / 2)
    assert sorted(found) == list(range(64))
    for code, value in found.items():
        assert value == pytest.approx(700e6 + 10e6 * code, rel=2e-3)


def test_code_frequencies_missing_code_fails(tmp_path):
    with pytest.raises(WaveformError):
        post.code_frequencies(tmp_path, 0.6)


def test_start_time_known_answer():
    vdd = 1.2
    time = np.arange(0, 300e-9, 5e-12)
    enable = vdd * (time > 20e-9)
    # silent until 80 ns, then full swing at 800 MHz
    value = np.where(time > 80e-9, clock(time, 800e6), 0.0)
    assert post.start_time(time, value, enable, vdd / 2) == pytest.approx(60e-9, abs=1.5e-9)


def test_start_time_never_settling_fails():
    vdd = 1.2
    time = np.arange(0, 100e-9, 5e-12)
    with pytest.raises(MeasureError):
        post.start_time(time, 0 * time, vdd * (time > 20e-9), vdd / 2)


def test_waveform_missing_garbled(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "none.dat", ["v(a)"])
    (tmp_path / "bad.dat").write_text("time v(a)\n0 1\n1 x\n")
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "bad.dat", ["v(a)"])
    (tmp_path / "short.dat").write_text("time v(a)\n0 1\n1 2\n")
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "short.dat", ["v(b)"])
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "empty.dat", ["v(a)"])


def test_period_jitter_known_answer():
    # 1 pA/rtHz on 1 uA over a 2 ns stage delay (50 MHz, five stages):
    # each edge 1e-21 s2, ten edges in power give 1e-20 s2, so 100 ps.
    assert post.period_jitter(1e-6, 1e-6, 1e-12, 1e-12, 50e6) == pytest.approx(100e-12, rel=1e-9)
    assert post.period_jitter(1e-6, 1e-6, 2e-12, 2e-12, 50e6) == pytest.approx(200e-12, rel=1e-9)
    assert post.period_jitter(0.5e-6, 0.5e-6, 1e-12, 1e-12, 50e6) == pytest.approx(200e-12, rel=1e-9)


def test_period_jitter_edges_in_both_orders():
    one = post.period_jitter(1e-6, 2e-6, 1e-12, 3e-12, 50e6)
    other = post.period_jitter(2e-6, 1e-6, 3e-12, 1e-12, 50e6)
    assert one == pytest.approx(other)
    # rise term 1e-21 s2, fall term 2.25e-21 s2, times five
    assert one == pytest.approx((5 * 3.25e-21) ** 0.5, rel=1e-9)
    with pytest.raises(MeasureError):
        post.period_jitter(0.0, 1e-6, 1e-12, 1e-12)
    with pytest.raises(MeasureError):
        post.period_jitter(1e-6, 1e-6, float("nan"), 1e-12)


def test_printed_values_missing_or_garbled(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nrise_current_ua = 45.5\nfall_current_ua = 46\n")
    assert post.printed(log, ["rise_current_ua"]) == {"rise_current_ua": 45.5}
    with pytest.raises(MeasureError):
        post.printed(log, ["rise_noise_pa_rthz"])
    log.write_text("rise_current_ua = lots\n")
    with pytest.raises(MeasureError):
        post.printed(log, ["rise_current_ua"])
    with pytest.raises(WaveformError):
        post.printed(tmp_path / "absent.log", ["rise_current_ua"])


def test_waveform_repeated_time_keeps_last_and_backwards_fails(tmp_path):
    (tmp_path / "repeat.dat").write_text("time v(a)\n0 0\n1 1\n1 2\n2 3\n")
    wave = read_wrdata(tmp_path / "repeat.dat", ["v(a)"])
    assert list(wave["time"]) == [0, 1, 2] and list(wave["v(a)"]) == [0, 2, 3]
    (tmp_path / "back.dat").write_text("time v(a)\n0 0\n2 1\n1 2\n")
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "back.dat", ["v(a)"])


def settle_run(path, counted_hz, settled_hz, vdd=1.2, rise=200e-9, stop=620e-9):
    # Code 0 at 570 MHz, then B5 at 200 ns; counted_hz over the first window, settled_hz after it.
    time = np.arange(0, stop, 5e-12)
    speed = np.where(time < rise, 570e6, np.where(time < rise + 340e-9, counted_hz, settled_hz))
    phase = np.cumsum(speed) * 5e-12
    write(path / "settle.dat", {"time": time, "v(clkout)": vdd * ((phase % 1) < 0.5),
                                "v(b5)": vdd * (time > rise)})


def test_first_trial_reads_low_and_high(tmp_path):
    settle_run(tmp_path, 880e6, 890e6)
    figures = post.first_trial(tmp_path, 1.2)
    assert figures["window_mhz"] == pytest.approx(880, abs=0.05)
    assert figures["settled_mhz"] == pytest.approx(890, abs=0.05)
    assert figures["window_error_mhz"] == pytest.approx(-10, abs=0.1)
    settle_run(tmp_path, 890e6, 880e6)
    assert post.first_trial(tmp_path, 1.2)["window_error_mhz"] == pytest.approx(10, abs=0.1)


def test_first_trial_short_run_or_no_code_edge_fails(tmp_path):
    settle_run(tmp_path, 880e6, 880e6, stop=590e-9)
    with pytest.raises(MeasureError):
        post.first_trial(tmp_path, 1.2)
    settle_run(tmp_path, 880e6, 880e6, rise=700e-9, stop=650e-9)
    with pytest.raises(MeasureError):
        post.first_trial(tmp_path, 1.2)


def test_slow_jitter_known_answer():
    # White 1 pA/rtHz over 400 MHz less 1 kHz is 20 nA rms, so a 50 nA total
    # leaves sqrt(2500 - 400) = 45.83 nA of slow noise on 100 uA, on both edges:
    # 4.583e-4 of an 800 MHz period is 0.5729 ps.
    total = 50e-9
    found = post.slow_jitter(100e-6, 100e-6, 1e-12, 1e-12, total, total)
    assert found == pytest.approx(np.sqrt(2500 - 400 * (1 - 1e3 / 400e6)) * 1e-9 / 100e-6 / 800e6, rel=1e-6)
    assert found * 1e12 == pytest.approx(0.5729, abs=1e-3)
    # only the rising edge slow: half of it
    half = post.slow_jitter(100e-6, 100e-6, 1e-12, 1e-12, total, 20e-9)
    assert half == pytest.approx(found / 2, rel=1e-3)
    assert post.slow_jitter(100e-6, 100e-6, 1e-12, 1e-12, 20e-9, total) == pytest.approx(half, rel=1e-9)
    # all white: nothing slow
    assert post.slow_jitter(100e-6, 100e-6, 1e-12, 1e-12, 19e-9, 19e-9) == 0.0
    with pytest.raises(MeasureError):
        post.slow_jitter(100e-6, 100e-6, 1e-12, 1e-12, float("nan"), total)
    with pytest.raises(MeasureError):
        post.slow_jitter(0.0, 100e-6, 1e-12, 1e-12, total, total)


def test_jitter_figures_from_log(tmp_path):
    (tmp_path / "run.log").write_text(
        "rise_current_ua = 100\nfall_current_ua = 100\nrise_noise_pa_rthz = 1\n"
        "fall_noise_pa_rthz = 1\nrise_total_na = 50\nfall_total_na = 50\n")
    figures = post.jitter(tmp_path, 1.2)
    assert figures["slow_jitter_ps"] == pytest.approx(0.5729, abs=1e-3)
    assert figures["period_jitter_ps"] == pytest.approx(np.hypot(figures["white_jitter_ps"], 0.5729), abs=1e-3)
    (tmp_path / "run.log").write_text("rise_current_ua = 100\n")
    with pytest.raises(MeasureError):
        post.jitter(tmp_path, 1.2)
