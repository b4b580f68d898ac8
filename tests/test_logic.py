import math
import re
from pathlib import Path

import pytest

from sanderling import logic, model
from sanderling.logic import BenchError

CASES = logic.cases()

OUTPUT = """\
FAIL case 3 code: code moved 0.0 ps before DONE, one divided period is 2459.7 ps
note case 73 realistic: landed on 34, one code from the model's 35
FAIL case 80 realistic: landed on 16, the model's code is 14
cal_tb: 93 cases, 2 failures
"""


def counts(law, code):
    return model.count(law[code])


def test_exact_law_centres_the_decision():
    law = logic.exact_law(20)
    assert law[21] / law[20] == pytest.approx(1.025)
    assert (counts(law, 20) * counts(law, 21)) ** 0.5 == pytest.approx(128.5)
    assert counts(law, 20) < 128.5 < counts(law, 21)


def test_realistic_law_places_the_decision_in_the_step():
    law = logic.realistic_law(14, 72, 0.5)
    assert law[15] / law[14] == pytest.approx((73 / 72) ** 0.72)
    assert (counts(law, 14) + counts(law, 15)) / 2 == pytest.approx(128.5)
    law = logic.realistic_law(35, 100, 0.1)
    step = counts(law, 36) - counts(law, 35)
    assert counts(law, 35) == pytest.approx(128.5 - 0.1 * step)
    assert 0.5 < step < 1


def test_every_code_case_lands_exactly_whatever_the_phase():
    found = [case for case in CASES if case.kind == "code"]
    assert [case.expected for case in found] == list(model.CODES)
    assert len({case.phase for case in found}) == 64
    for case in found:
        assert case.tolerance == 0
        assert logic.margin(case.law) > 1
        for phase in (0.0, 0.5, 0.999):
            assert model.logic_search(case.law.__getitem__, [phase] * model.BITS) == case.expected


def test_realistic_cases_lie_within_a_code_of_the_model():
    found = [case for case in CASES if case.kind == "realistic"]
    assert len(found) == 24 and all(case.tolerance == 1 for case in found)
    steps = [case.law[case.expected + 1] - case.law[case.expected] for case in found]
    assert 4.5e6 < min(steps) < 6.25e6 and max(steps) < 10e6
    for case in found:
        assert case.expected == model.search(case.law.__getitem__)[0]
        for phase in (0.0, 0.5, 0.999):
            landed = model.logic_search(case.law.__getitem__, [phase] * model.BITS)
            assert abs(landed - case.expected) <= 1


def test_case_list_order_and_stall_codes():
    kinds = [case.kind for case in CASES]
    assert kinds[0] == "held" and kinds.count("held") == 1
    assert {"enable", "glitch", "noref", "refstop"} <= set(kinds)
    stopped = next(case for case in CASES if case.kind == "refstop")
    assert stopped.expected == model.search(stopped.law.__getitem__)[1][2][0]
    assert next(case for case in CASES if case.kind == "noref").expected == 0


def test_close_law_is_refused():
    law = [logic.DECISION_HZ * 1.005 ** (code - 20.5) for code in model.CODES]
    with pytest.raises(ValueError):
        logic.landing_case("code", law, 0.5)


def test_case_line():
    law = [800e6 + 1e6 * (code - 32) + 0.123456 for code in model.CODES]
    fields = logic.Case("code", law, 7, 1, 0.5).line().split()
    assert fields[:4] == ["code", "7", "1", "1250.000"]
    assert len(fields) == 4 + 64
    assert float(fields[4 + 63]) == pytest.approx(law[63], abs=1e-6)


def test_parse_known_output():
    assert logic.parse(OUTPUT, 93) == {"failures": 2, "cases": 93, "one_code_off": 1}


@pytest.mark.parametrize("text, written", [
    ("", 93),
    (OUTPUT, 94),
    (OUTPUT.replace("2 failures", "3 failures"), 93),
    (OUTPUT.replace("FAIL case 80", "case 80"), 93),
    (OUTPUT + "cal_tb: 93 cases, 2 failures\n", 93),
    (OUTPUT.replace("2 failures", "two failures"), 93),
    ("cal_tb: 0 cases, 0 failures\n", 0),
])
def test_parse_rejects_garbled_output(text, written):
    with pytest.raises(BenchError):
        logic.parse(text, written)


def test_tool_failure_and_absence(tmp_path, monkeypatch, capsys):
    with pytest.raises(BenchError, match="exit 1"):
        logic.run(["false"], tmp_path, "false.log")
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.report("logic", logic.bench) == 1
    assert "verilator is not installed" in capsys.readouterr().err


# TRACKER

TRACK_CASES = logic.track_cases()

TRACK_OUTPUT = """\
FAIL case 2 up: step 3 windows: code 38, the model's code is 42
FAIL case 2 up: step 3 windows: 2 code changes, the model walks 2
track_tb: 11 cases, 2 failures
"""


def test_rtl_hysteresis_rule_is_the_model_s():
    text = (logic.ROOT / "rtl" / "sanderling_track.sv").read_text()
    shift = re.findall(r"localparam\s+int\s+unsigned\s+HYSTERESIS_SHIFT\s*=\s*(\d+)\s*;", text)
    base = re.findall(r"localparam\s+int\s+unsigned\s+HYSTERESIS_BASE\s*=\s*(\d+)\s*;", text)
    assert shift == [str(model.HYSTERESIS_SHIFT)] and base == [str(model.HYSTERESIS_BASE)]
    assert re.search(r"learned_count\s*>>\s*HYSTERESIS_SHIFT", text)


def test_testbench_oscillator_starts_as_the_model_s():
    text = logic.TRACK_TESTBENCH.read_text()
    found = re.findall(r"localparam\s+real\s+FIRST_EDGE_PERIODS\s*=\s*([0-9.]+)\s*;", text)
    assert [float(value) for value in found] == [model.TRACK_FIRST_EDGE_PERIODS]


def ports(path, subcircuit):
    """The count lines N11 .. N1 on a subcircuit's first line, in order."""
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(f".subckt {subcircuit}"):
            return [word for word in line.split() if re.fullmatch(r"N\d+", word)]
    raise AssertionError(f"no {subcircuit} in {path}")


def test_count_bus_has_the_model_s_width_everywhere():
    lines = [f"N{bit}" for bit in range(model.COUNT_BITS, 0, -1)]
    root = logic.ROOT
    for path in (root / "circuit" / "sanderling_counter.spice", root / "bench" / "counter_stand_in.spice",
                 root / "bench" / "calibrate.sp"):
        assert ports(path, "sanderling_counter") == lines, path
    assert ports(root / "circuit" / "sanderling_logic.spice", "sanderling_logic") == lines
    wrapper = (root / "rtl" / "sanderling_logic_cosim.sv").read_text()
    assert f"input  logic [{model.COUNT_BITS + 5}:0] inputs" in wrapper
    assert f".count (inputs[{model.COUNT_BITS - 1}:0])" in wrapper
    for name in ("sanderling_track", "sanderling_logic"):
        assert f"input  logic [{model.COUNT_BITS - 1}:0] count" in (root / "rtl" / f"{name}.sv").read_text()
    assert len(re.findall(r"^XQ\d+ ", (root / "circuit" / "sanderling_counter.spice").read_text(), re.M)) == \
        model.COUNT_BITS + 1


def test_linear_law_centres_the_decision():
    law = logic.linear_law(25, 14e6)
    assert law[26] - law[25] == pytest.approx(14e6)
    assert (counts(law, 25) + counts(law, 26)) / 2 == pytest.approx(128.5)
    assert logic.margin(law) == pytest.approx(14e6 / 2 * model.WINDOW_S / model.DIVIDE)


def test_track_case_kinds_and_walks():
    kinds = [case.kind for case in TRACK_CASES]
    assert kinds == ["dead", "down", "up", "limit", "floor", "ceiling", "late", "drop", "enable", "reset", "absent",
                     "return", "wide_fast", "wide_slow", "limit_slow", "dead_slow", "pulse", "pulsed", "cut"]
    found = {case.kind: case for case in TRACK_CASES}
    walks = {kind: [step for step in case.steps if step[0] == "windows"] for kind, case in found.items()}

    assert all(moves == 0 for _, _, _, moves in walks["dead"])
    assert walks["down"][1][2] < walks["down"][0][2] and walks["up"][1][2] > walks["up"][0][2]
    assert walks["floor"][-1][2] == 0 and walks["ceiling"][-1][2] == 63
    assert all(moves == 0 for _, _, _, moves in walks["absent"])
    assert walks["late"][1][3] == 0 and walks["late"][2][3] == 0 and walks["late"][3][3] > 0
    for kind in ("enable", "reset"):
        releases = [step for step in found[kind].steps if step[0] == "release"]
        assert [step[2] for step in releases] == [walks[kind][0][2], walks[kind][1][2]]
        assert releases[1][2] != releases[0][2]
    for case in TRACK_CASES:
        for _, windows, code, moves in walks[case.kind]:
            assert 0 <= code <= 63 and 0 <= moves < windows


def test_limit_case_steps_by_2h_minus_2():
    case = next(case for case in TRACK_CASES if case.kind == "limit")
    assert [model.hysteresis(learned) for learned in case.learned] == [8, 8]
    steps = [model.track_count(case.law[code + 1] - case.law[code], case.oscillator_hz)
             for code in range(20, 30)]
    assert steps == pytest.approx([2 * 8 - 2] * len(steps))


def test_slow_limit_case_steps_by_1_6_percent_of_the_largest_n0():
    case = next(case for case in TRACK_CASES if case.kind == "limit_slow")
    learned = case.learned[0]
    assert 1080 <= learned <= 1100 and [model.hysteresis(value) for value in case.learned] == [10, 10]
    steps = [model.track_count(case.law[code + 1] - case.law[code], case.oscillator_hz) for code in range(20, 30)]
    assert steps == pytest.approx([0.016 * model.track_count(logic.DECISION_HZ, case.oscillator_hz)] * len(steps))
    assert max(steps) < 2 * 10 - 2 and max(steps) > 2 * 8 - 2


def test_no_walk_crosses_a_step_above_2h_minus_2():
    # The law's own steps over the codes a case visits, against H of its N0
    for case in TRACK_CASES:
        codes = [step[2] for step in case.steps if step[0] in ("release", "windows", "pulse")]
        if case.learned is None:
            assert min(codes) == max(codes), case.kind
            continue
        band = min(model.hysteresis(learned) for learned in case.learned)
        for code in range(min(codes), max(codes)):
            step = model.track_count(case.law[code + 1] - case.law[code], case.oscillator_hz)
            assert 0 < step <= 2 * band - 2 + 1e-9, (case.kind, code)


def test_track_dropped_keeps_n0_and_the_code_walks_back():
    found = {case.kind: case for case in TRACK_CASES}
    # drop: the ring returns while TRACK is low, and TRACK raised walks back to the trim code
    walks = [step for step in found["drop"].steps if step[0] == "windows"]
    assert walks[0][2] == 25 and walks[1][2] == 23 and walks[2][3] == 0 and walks[3][2] == 25
    # return: the ring 4% fast while TRACK is low, and the code comes back to the trimmed count
    case = found["return"]
    assert case.steps[-1][3] > 0
    for learned in case.learned:
        band = model.hysteresis(learned)
        assert abs(model.track_count(case.law[case.code] * 1.04, case.oscillator_hz) - learned) < band - 1


def test_wide_cases_start_150_counts_from_n0_and_walk_the_right_way():
    found = {case.kind: case for case in TRACK_CASES}
    for kind, offset, direction in (("wide_fast", 150, -1), ("wide_slow", -150, 1)):
        case = found[kind]
        trimmed = case.steps[0][2]
        ring = next(step[1] for step in case.steps if step[0] == "drift")
        first = model.track_count(case.law[trimmed] * ring, case.oscillator_hz)
        assert first - (case.learned[0] + 0.5) == pytest.approx(offset, abs=0.01)
        assert (case.code - trimmed) * direction >= 10
        # 8 bits modulo 256 would read this window with the wrong sign
        wrapped = (round(first) - case.learned[0]) % 256
        assert (wrapped - 256 if wrapped >= 128 else wrapped) * offset < 0


def test_pulse_cases_learn_then_decide_one_window_a_pulse():
    found = {case.kind: case for case in TRACK_CASES}
    pulses = [step for step in found["pulse"].steps if step[0] == "pulse"]
    assert all(step[1] == model.TRACK_PULSE_PERIODS for step in pulses)
    assert found["pulse"].oscillator_hz == model.SLOWEST_OSCILLATOR_HZ
    assert [step[3] for step in pulses] == [0, 1, 1, 0, 0]
    pulsed = [step for step in found["pulsed"].steps if step[0] == "pulse"]
    assert all(step[3] <= 1 for step in pulsed) and sum(step[3] for step in pulsed) >= 2
    cut = [step for step in found["cut"].steps if step[0] == "pulse"]
    assert [(step[1], step[3]) for step in cut] == [(5.5, 0), (7.75, 0), (12.5, 2)]


def test_pulse_model_counts_deciding_edges():
    case = logic.Tracking("pulse", logic.bent_law(30, 13e6, 11e6), 1e6).release(False).windows()
    case.pulse(model.TRACK_PULSE_PERIODS)
    assert case.learned is not None and case.steps[-1] == ("pulse", 8.5, 30, 0)
    # 14.5 periods hold three deciding edges, at 8, 11 and 14 periods: two moves, and the third finds the rest
    case.drift(1.03).pulse(14.5)
    assert case.steps[-1] == ("pulse", 14.5, 28, 2)
    with pytest.raises(ValueError):
        case.pulse(7.9)
    case.set_track(True)
    with pytest.raises(ValueError):
        case.pulse(model.TRACK_PULSE_PERIODS)


def test_enable_drop_forgets_n0_and_track_alone_keeps_it():
    case = logic.Tracking("drop", logic.linear_law(25, 14e6), 1.0e6).release(True).windows()
    learned = case.learned
    case.set_track(False).set_track(True)
    assert case.learned == learned
    case.drop("enable")
    assert case.learned is None and case.code == 0


def test_bent_law_keeps_the_landing_step():
    law = logic.bent_law(30, 13e6, 10e6)
    assert law[31] - law[30] == pytest.approx(13e6)
    assert law[30] - law[29] == pytest.approx(10e6) and law[40] - law[39] == pytest.approx(10e6)
    assert (law[30] + law[31]) / 2 == pytest.approx(logic.DECISION_HZ)
    assert logic.margin(law) > 1


def test_walk_follows_the_model():
    case = logic.Tracking("down", logic.linear_law(30, 13e6), 1.1e6).release(True).windows().drift(1.03).windows()
    learned = math.floor(model.track_count(case.law[30], 1.1e6))
    code, path = model.track(lambda code: case.law[code] * 1.03, 30, learned, 1.1e6)
    assert case.steps[-1] == ("windows", len(path) + logic.TRACK_REST_WINDOWS, code, len(path))
    assert (code, len(path)) == (28, 2)


@pytest.mark.parametrize("ring", [1.0275, 1.01])
def test_count_near_a_threshold_is_refused(ring):
    # 1.0275 puts a count within one of N0 + H - 1, and at 1.01 the two readings of N0 walk apart
    case = logic.Tracking("down", logic.linear_law(25, 14e6), 1.0e6).release(True).windows().drift(ring)
    with pytest.raises(ValueError):
        case.windows()


def test_drifted_search_near_the_decision_is_refused():
    case = logic.Tracking("enable", logic.linear_law(30, 13e6), 1.1e6).release(True).windows().drift(1.025)
    with pytest.raises(ValueError):
        case.drop("enable").release(True)


def test_track_case_line():
    case = logic.Tracking("dead", logic.linear_law(25, 14e6), 1.0e6).release(True).windows().drift(1.004, 0.998)
    fields = case.line().split()
    assert fields[:3] == ["dead", "1000000.000", "3"]
    assert float(fields[3]) == pytest.approx(case.law[0], abs=1e-6)
    assert fields[3 + 64:] == ["release", "1.000000", "25.000000", "0", "windows", "10.000000", "25.000000", "0",
                               "drift", "1.004000", "0.998000", "0"]


def test_parse_tracker_output():
    assert logic.parse(TRACK_OUTPUT, 11, "track_tb")["failures"] == 2
    with pytest.raises(BenchError):
        logic.parse(TRACK_OUTPUT, 11)
    with pytest.raises(BenchError):
        logic.parse(TRACK_OUTPUT.replace("FAIL case 2 up: step 3 windows: 2", "case 2 up: step 3 windows: 2"), 11,
                    "track_tb")
    with pytest.raises(BenchError):
        logic.parse(OUTPUT, 93, "track_tb")


def test_bench_adds_both_testbenches(tmp_path, monkeypatch):
    outputs = {"Vcal_tb": OUTPUT.replace("93 cases", f"{len(CASES)} cases"),
               "Vtrack_tb": TRACK_OUTPUT.replace("11 cases", f"{len(TRACK_CASES)} cases")}

    def fake_run(command, folder, log):
        return outputs.get(Path(command[0]).name, "")

    monkeypatch.setattr(logic, "run", fake_run)
    lines, figures = logic.bench(tmp_path)
    assert figures == {"failures": 4, "cases": len(CASES), "one_code_off": 1, "track_cases": len(TRACK_CASES)}
    assert sum(line.startswith("FAIL") for line in lines) == 4
    outputs["Vtrack_tb"] = ""
    with pytest.raises(BenchError):
        logic.bench(tmp_path)
