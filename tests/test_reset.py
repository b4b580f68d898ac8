from pathlib import Path

import pytest

from sanderling import reset
from sanderling.logic import BenchError, report

STUB = Path(__file__).resolve().parent / "cases" / "reset_stub.sv"

OUTPUT = """\
checkpoint asserted: code 000000, done 0, 0 unknown
checkpoint reset: code 00000x, done 0, 2 unknown
checkpoint released: code 000000, done x, 1 unknown
checkpoint calibrated: code 010100, done 1, 0 unknown
cal_reset_tb: 3 unknown outputs
"""


def test_parse_known_output():
    assert reset.parse(OUTPUT) == {"unknown_outputs": 3}


@pytest.mark.parametrize("text", [
    "",
    OUTPUT.replace("checkpoint calibrated: code 010100, done 1, 0 unknown\n", "no DONE 4.0 us after the release\n"),
    OUTPUT.replace("checkpoint reset", "checkpoint rest"),
    OUTPUT.replace("cal_reset_tb: 3", "cal_reset_tb: 2"),
    OUTPUT.replace("cal_reset_tb: 3 unknown outputs\n", ""),
    OUTPUT + "cal_reset_tb: 3 unknown outputs\n",
    OUTPUT.replace("2 unknown", "two unknown"),
])
def test_parse_rejects_garbled_output(text):
    with pytest.raises(BenchError):
        reset.parse(text)


def test_stub_with_known_unknowns(tmp_path):
    # 3 before the release (two code bits and DONE), then 2 at each of two checkpoints
    lines, figures = reset.bench(tmp_path, [STUB])
    assert figures == {"unknown_outputs": 10}
    assert len(lines) == 4


def test_compile_failure_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog failed"):
        reset.bench(tmp_path, [])


def test_missing_icarus_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert report("reset", reset.bench) == 1
    assert "iverilog is not installed" in capsys.readouterr().err
