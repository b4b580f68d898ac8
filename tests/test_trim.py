import pytest

from sanderling import trim


def law(code):
    """A ring that is 700 MHz at code 0 and rises 5 MHz a code."""
    return 700e6 + 5e6 * code


def test_search_lands_on_the_last_code_not_fast():
    code, trials = trim.search(law)
    # 700 + 5 * 20 = 800 MHz counts 128, 21 counts 128.8 and is fast
    assert code == 20
    assert [trial for trial, _ in trials] == [32, 16, 24, 20, 22, 21]


def test_search_saturates_at_both_ends():
    assert trim.search(lambda code: 2e9)[0] == 0
    assert trim.search(lambda code: 100e6)[0] == 63


def test_span_and_drift():
    assert trim.span([820e6, 800e6, 780e6]) == pytest.approx(5.0)
    assert trim.span([780e6, 800e6, 820e6]) == pytest.approx(5.0)
    assert trim.drift([790e6, 800e6, 830e6], 800e6) == pytest.approx(3.75)
    assert trim.drift([830e6, 800e6, 790e6], 800e6) == pytest.approx(3.75)
    with pytest.raises(ValueError):
        trim.span([800e6])


def test_deck_sets_code_bits():
    text = trim.deck("p", 37, 1.2, "h.spice", "n.spice")
    # 37 = 100101
    assert "VB0 b0 0 1.2" in text and "VB1 b1 0 0" in text and "VB2 b2 0 1.2" in text
    assert "VB5 b5 0 1.2" in text and "VB4 b4 0 0" in text
    with pytest.raises(ValueError):
        trim.deck("p", 64, 1.2, "h.spice", "n.spice")


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main(["supply"]) == 1
    assert trim.main(["nonsense"]) == 2
