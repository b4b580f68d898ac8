import pytest

from sanderling import envelope, model, rcosc
from sanderling.envelope import EnvelopeError, Point, settle
from sanderling.model import Dac, Model, Ring
from sanderling.trim import SimulationError

UNIT = 0.667e-6
TABLE_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)


def ring_law(code, step_hz=5e6):
    """700 MHz at code 0, rising step_hz a code: code 20 is 800 MHz."""
    return 700e6 + step_hz * code


def drift(supply, temperature, per_v=0.5, per_c=-2e-4):
    return 1 + per_v * (supply - 1.20) + per_c * (temperature - 27)


def chain_law(per_v=0.5, per_c=-2e-4, step_hz=5e6):
    return lambda code, supply, temperature: ring_law(code, step_hz) * drift(supply, temperature, per_v, per_c)


def steady(hz):
    return lambda supply, temperature: hz


def linear_model(step_hz=5e6, base_hz=700e6):
    """A model whose DAC is exactly binary, so its f(code) is base_hz + step_hz * code at the table codes."""
    dac = Dac(40e-6, [UNIT * 2 ** bit for bit in range(6)])
    currents = [dac.current(code) for code in TABLE_CODES]
    return Model(dac, Ring(currents, [base_hz + step_hz * code for code in TABLE_CODES]))


def walked(law, code, learned, oscillator_hz):
    return model.track(law, code, learned, oscillator_hz)[0]


# POINT LABELS AND HEADER

def test_labels_name_supply_and_sign_of_temperature():
    assert rcosc.name_of(1.08, -20.0) == "108_m20"
    assert rcosc.name_of(1.32, 85.0) == "132_85"
    assert rcosc.name_of(1.20, 27.0) == "120_27"


def test_header_moved_to_the_trim_point():
    text = ".lib cornerMOSlv.lib mos_ss\n.option seed=1\n.temp -20\n.param vdd=1.08\n.param other=3\n"
    moved = envelope.nominal_header(text, 1.20, 27.0)
    assert ".temp 27\n" in moved and ".param vdd=1.2\n" in moved
    assert ".param other=3" in moved and "mos_ss" in moved
    assert "-20" not in moved and "1.08" not in moved


def test_header_without_its_temperature_or_supply_fails():
    with pytest.raises(SimulationError):
        envelope.nominal_header(".lib x mos_tt\n.param vdd=1.2\n", 1.20, 27.0)
    with pytest.raises(SimulationError):
        envelope.nominal_header(".lib x mos_tt\n.temp 27\n", 1.20, 27.0)


# WALK

@pytest.mark.parametrize("scale", [0.94, 0.97, 1.03, 1.07])
def test_walk_from_any_guess_ends_where_the_whole_walk_does(scale):
    law = lambda code: ring_law(code) * scale  # noqa: E731
    expected = walked(law, 20, 800, 1e6)
    assert expected != 20
    for guess in range(64):
        assert settle(Point(law), 20, 800, 1e6, guess) == expected


def test_right_guess_runs_the_end_and_the_code_before_it():
    runs = []

    def law(code):
        runs.append(code)
        return ring_law(code) * 0.94

    # 0.94 (700 + 5 k) MHz reaches 793 counts at k = 29 (794.3), and 28 reads 789.6
    point = Point(law)
    assert settle(point, 20, 800, 1e6, 29) == 29
    assert sorted(runs) == [20, 28, 29]
    runs.clear()
    assert settle(Point(law), 20, 800, 1e6, 25) == 29
    assert sorted(runs) == [20, 25, 26, 27, 28, 29]


def test_walk_down_and_at_rest():
    # 1.07 (700 + 5 k) reads 802.5 counts at k = 10 and 807.8 at 11, above 807
    law = lambda code: ring_law(code) * 1.07  # noqa: E731
    assert settle(Point(law), 20, 800, 1e6, 10) == 10
    assert settle(Point(lambda code: ring_law(code) * 1.005), 20, 800, 1e6, 3) == 20


def test_walk_stops_at_both_ends():
    assert settle(Point(lambda code: ring_law(code) * 0.5), 20, 800, 1e6, 40) == 63
    assert settle(Point(lambda code: ring_law(code) * 1.5), 20, 800, 1e6, 5) == 0


def test_limit_cycle_fails():
    # Steps of 19.85 counts are wider than the band of 2 H - 2 = 14 counts:
    # against N0 804 code 20 reads 794 counts, below 797, and 21 reads 813.85, above 811
    law = lambda code: (400e6 + 20e6 * code) * 0.9925  # noqa: E731
    with pytest.raises(model.ModelError):
        model.track(law, 20, 804, 1e6)
    for guess in (21, 30):
        with pytest.raises(EnvelopeError):
            settle(Point(law), 20, 804, 1e6, guess)


def test_a_chain_that_falls_with_the_code_fails():
    point = Point(lambda code: ring_law(code) if code != 28 else 900e6)
    point.frequency(27)
    point.frequency(28)
    point.frequency(29)
    with pytest.raises(EnvelopeError):
        point.check_rising()


# ENVELOPE

def test_frozen_and_tracked_figures_of_a_known_law():
    figures, lines = envelope.envelope(chain_law(), steady(1e6), linear_model())
    assert figures["code"] == 20
    assert figures["trim_mhz"] == pytest.approx(800.0)
    assert figures["n0"] == pytest.approx(800.0)

    # 1.08 V, 85 C: 1 - 0.06 - 0.0116, the largest frozen departure
    assert figures["frozen_pct"] == pytest.approx(7.16)
    assert figures["f_frozen_108_85_mhz"] == pytest.approx(800 * 0.9284)

    # 0.94 (700 + 5 k) reaches 793 counts at k = 29, 794.3 MHz
    assert figures["code_108_27"] == 29
    assert figures["f_tracked_108_27_mhz"] == pytest.approx(794.3)

    law = chain_law()
    worst = 0.0
    for supply, temperature in envelope.POINTS:
        name = rcosc.name_of(supply, temperature)
        at = lambda code: law(code, supply, temperature)  # noqa: E731
        assert figures[f"code_{name}"] == walked(at, 20, 800, 1e6)
        worst = max(worst, abs(at(figures[f"code_{name}"]) / 800e6 - 1))
    assert figures["tracked_pct"] == pytest.approx(100 * worst)
    assert figures["tracked_pct"] < 1
    assert figures["tracked_clock_pct"] == pytest.approx(100 * worst)
    assert figures["model_code_error"] == 0
    # 5 MHz steps are 5 counts or less: H = ceil(5.35 / 2) + 1 = 4 at the fastest point
    assert figures["hysteresis_needed"] == 4
    assert any(line.startswith("point 108_27: codes run") for line in lines)


def test_worst_point_in_both_orders():
    cold = envelope.envelope(chain_law(per_v=0.5, per_c=-2e-4), steady(1e6), linear_model())[0]
    warm = envelope.envelope(chain_law(per_v=0.5, per_c=2e-4), steady(1e6), linear_model())[0]
    # 7.16% low at 1.08 V, 85 C and 6.94% high at 1.32 V, -20 C in the first law;
    # 6.94% low at 1.08 V, -20 C and 7.16% high at 1.32 V, 85 C in the second
    assert cold["frozen_pct"] == pytest.approx(7.16)
    assert warm["frozen_pct"] == pytest.approx(7.16)
    assert cold["f_frozen_108_85_mhz"] == pytest.approx(800 * 0.9284)
    assert warm["f_frozen_132_85_mhz"] == pytest.approx(800 * 1.0716)
    assert warm["f_frozen_108_m20_mhz"] == pytest.approx(800 * 0.9306)


def test_an_oscillator_that_drifts_with_the_clock_holds_the_code():
    # 724 + 4 k MHz is 800 at code 19, and the count over the oscillator's window never moves
    law = lambda code, supply, temperature: (724e6 + 4e6 * code) * drift(supply, temperature)  # noqa: E731
    follower = lambda supply, temperature: 1e6 * drift(supply, temperature)  # noqa: E731
    figures = envelope.envelope(law, follower, linear_model(4e6, 724e6))[0]
    assert figures["code"] == 19
    assert all(figures[f"code_{rcosc.name_of(*point)}"] == 19 for point in envelope.POINTS)
    assert figures["tracked_pct"] == pytest.approx(figures["frozen_pct"])
    assert figures["frozen_pct"] == pytest.approx(7.16)
    # the trim's own trials 18, 19 and 20 give the step, 4 counts
    assert figures["hysteresis_needed"] == 3


def test_calibration_error_counts_in_the_clock_figure():
    # 780 + k MHz counts 128.5 at 803.125 MHz, so the search lands on 23 at
    # 803 MHz. Every point runs 0.3% slower, 800.6 MHz, inside the band.
    def law(code, supply, temperature):
        return (780e6 + 1e6 * code) * (1.0 if (supply, temperature) == envelope.TRIM_POINT else 0.997)

    figures = envelope.envelope(law, steady(1e6), linear_model(1e6, 780e6))[0]
    assert figures["code"] == 23
    assert figures["f_tracked_108_m20_mhz"] == pytest.approx(800.591)
    assert figures["tracked_pct"] == pytest.approx(0.3)
    assert figures["tracked_clock_pct"] == pytest.approx(100 * 3 / 800)


def test_both_readings_of_n0_and_the_worse_kept():
    # n0 = 800 / 1.0003 = 799.76, read as 799 or 800.
    # At 1.08 V, 27 C code 29 reads 794.3 / 1.0025 = 792.32 counts: N0 799
    # keeps it (not below 792), N0 800 moves on to 30 (797.0 counts, 799 MHz).
    # At 1.32 V, 27 C code 12 reads 805.6 / 0.99888 = 806.50 counts: N0 800
    # keeps it (not above 807), N0 799 moves on to 11 (800.3 MHz).
    oscillators = {(1.08, 27.0): 1.0025e6, (1.32, 27.0): 0.99888e6}
    oscillator = lambda supply, temperature: oscillators.get((supply, temperature), 1.0003e6)  # noqa: E731
    figures, lines = envelope.envelope(chain_law(), oscillator, linear_model())
    assert figures["n0"] == pytest.approx(800 / 1.0003)
    assert figures["code_108_27"] == 29
    assert figures["f_tracked_108_27_mhz"] == pytest.approx(794.3)
    assert figures["code_132_27"] == 12
    assert figures["f_tracked_132_27_mhz"] == pytest.approx(805.6)
    assert figures["tracked_pct"] >= 100 * 5.6 / 800
    assert any(line.startswith("point 108_27:") and line.endswith("N0 799") for line in lines)
    assert any(line.startswith("point 132_27:") and line.endswith("N0 800") for line in lines)


def test_model_code_error_of_a_wrong_step():
    # The model's 4 MHz steps from 720 MHz meet 1.08 V, 27 C at 0.94 (720 + 4 k) >= 793, k = 31, against 29
    figures = envelope.envelope(chain_law(), steady(1e6), linear_model(4e6, 720e6))[0]
    assert figures["model_code_108_27"] == 31
    assert figures["code_108_27"] == 29
    errors = [abs(figures[f"model_code_{rcosc.name_of(*point)}"] - figures[f"code_{rcosc.name_of(*point)}"])
              for point in envelope.POINTS]
    assert figures["model_code_error"] == max(errors) >= 2
    # (720 + 4 k) / (700 + 5 k) is 1.3% low at code 31, run at 1.08 V, 85 C
    assert figures["model_freq_error_pct"] > 1.2
    # the exact law's table is off only by its interpolation in current, 0.001%
    exact = envelope.envelope(chain_law(), steady(1e6), linear_model())[0]
    assert exact["model_freq_error_pct"] < 0.01


def test_known_table_points_are_not_run_again():
    runs = []

    def measure(code, supply, temperature):
        runs.append((code, supply, temperature))
        return chain_law()(code, supply, temperature)

    known = {code: ring_law(code) for code in TABLE_CODES}
    envelope.envelope(measure, steady(1e6), linear_model(), known)
    trims = [code for code, supply, temperature in runs if (supply, temperature) == envelope.TRIM_POINT]
    # 32, 16 and 24 are table codes; 20, 22 and 21 are run
    assert sorted(trims) == [20, 21, 22]


def test_chain_falling_near_the_end_of_a_walk_fails():
    # at 1.08 V, 27 C the walk ends at 29 and the code before it, 28, is made faster than 29
    def measure(code, supply, temperature):
        if (supply, temperature, code) == (1.08, 27.0, 28):
            return 0.94 * 850e6
        return chain_law()(code, supply, temperature)

    with pytest.raises(EnvelopeError):
        envelope.envelope(measure, steady(1e6), linear_model())


def test_failed_run_fails():
    def measure(code, supply, temperature):
        if (supply, temperature) == (1.32, 85.0):
            raise SimulationError("ngspice failed")
        return chain_law()(code, supply, temperature)

    with pytest.raises(SimulationError):
        envelope.envelope(measure, steady(1e6), linear_model())

    class OscillatorFailed(RuntimeError):
        pass

    def oscillator(supply, temperature):
        if (supply, temperature) == (1.08, -20.0):
            raise OscillatorFailed("no RCCLK edge")
        return 1e6

    with pytest.raises(OscillatorFailed):
        envelope.envelope(chain_law(), oscillator, linear_model())


def test_limit_cycle_on_the_envelope_fails():
    # 400 + 20 k MHz trims to 800 at code 20; at 0.94 code 22 reads 789.6
    # counts, below 793, and 23 reads 808.4, above 807
    law = lambda code, supply, temperature: (400e6 + 20e6 * code) * drift(supply, temperature)  # noqa: E731
    with pytest.raises((EnvelopeError, model.ModelError)):
        envelope.envelope(law, steady(1e6), linear_model(20e6, 400e6))


def test_main_fails_without_the_tool_and_on_a_failed_run(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert envelope.main() == 1

    class OscillatorFailed(RuntimeError):
        pass

    def failing():
        raise OscillatorFailed("no oscillation")

    monkeypatch.setattr(envelope, "bench", failing)
    assert envelope.main() == 1


def test_main_fails_when_a_step_needs_more_hysteresis(monkeypatch, capsys):
    # N0 1003 at slow gives H = 9
    figures = {"tracked_pct": 0.5, "n0": 1003.4, "hysteresis": 9, "hysteresis_needed": 10}
    monkeypatch.setattr(envelope, "bench", lambda: (figures, []))
    assert envelope.main() == 1
    captured = capsys.readouterr()
    assert "hysteresis_needed = 10" in captured.out and "above the logic's 9" in captured.err
    figures["hysteresis_needed"] = 9
    assert envelope.main() == 0


def test_hysteresis_figure_is_the_logic_s_at_n0():
    # N0 800 gives H = 8
    figures = envelope.envelope(chain_law(), steady(1e6), linear_model())[0]
    assert figures["hysteresis"] == 8
    # N0 of 1023.5 reads 1023 (H 9) or 1024 (H 10), and the smaller is kept
    figures = envelope.envelope(chain_law(), steady(800e6 / 1023.5), linear_model())[0]
    assert figures["n0"] == pytest.approx(1023.5)
    assert figures["hysteresis"] == 9
