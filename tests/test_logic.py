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
