from pathlib import Path

import pytest

from sanderling import reset
from sanderling.logic import BenchError, report

STUB = Path(__file__).resolve().parent / "cases" / "reset_stub.sv"

OUTPUT = """\
checkpoint asserted: code 000000, done 0, rc_on 0, gate 0, clr_n 0, 0 unknown
checkpoint reset: code 00000x, done 0, rc_on 0, gate 0, clr_n 0, 2 unknown
checkpoint released: code 000000, done x, rc_on 0, gate 0, clr_n 0, 1 unknown
checkpoint calibrated: code 010100, done 1, rc_on 1, gate 0, clr_n 0, 0 unknown
checkpoint tracking: code 010100, done 1, rc_on 1, gate x, clr_n x, 2 unknown
checkpoint dropped: code 010100, done 1, rc_on 0, gate 0, clr_n 0, 0 unknown
checkpoint resumed: code 010100, done 1, rc_on 1, gate 1, clr_n 1, 0 unknown
cal_reset_tb: 5 unknown outputs
"""


def test_parse_known_output():
    assert reset.parse(OUTPUT) == {"unknown_outputs": 5}


@pytest.mark.parametrize("text", [
    "",
    OUTPUT.split("checkpoint calibrated")[0] + "no DONE 4.0 us after the release\ncal_reset_tb: 3 unknown outputs\n",
    OUTPUT.replace("checkpoint tracking: code 010100, done 1, rc_on 1, gate x, clr_n x, 2 unknown\n", ""),
    OUTPUT.replace("checkpoint resumed: code 010100, done 1, rc_on 1, gate 1, clr_n 1, 0 unknown\n", ""),
    OUTPUT.replace("checkpoint reset", "checkpoint rest"),
    OUTPUT.replace("cal_reset_tb: 5", "cal_reset_tb: 3"),
    OUTPUT.replace("cal_reset_tb: 5 unknown outputs\n", ""),
    OUTPUT + "cal_reset_tb: 5 unknown outputs\n",
    OUTPUT.replace("2 unknown", "two unknown"),
])
def test_parse_rejects_garbled_output(text):
    with pytest.raises(BenchError):
        reset.parse(text)


def test_stub_with_known_unknowns(tmp_path):
    # 4 before the release (two code bits, DONE and GATE), then 2 at each of five checkpoints
    lines, figures = reset.bench(tmp_path, [STUB])
    assert figures == {"unknown_outputs": 18}
    assert len(lines) == 7


def test_compile_failure_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog failed"):
        reset.bench(tmp_path, [])


def test_missing_icarus_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert report("reset", reset.bench) == 1
    assert "iverilog is not installed" in capsys.readouterr().err
