import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "make_datasheet.py"
spec = importlib.util.spec_from_file_location("make_datasheet", SCRIPT)
make_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_datasheet)


@pytest.fixture
def run(tmp_path):
    spec_folder = tmp_path / "signoff" / "sanderling" / "spec"
    spec_folder.mkdir(parents=True)
    (spec_folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                            "clock,tt,794.8,MHz,schematic\n"
                                            "clock,slow,801.4,MHz,schematic\n"
                                            "clock,fast,790.2,MHz,schematic\n")
    bench = spec_folder / "calibrate" / "slow"
    bench.mkdir(parents=True)
    (bench / "command.log").write_text("table code 0: 568.5 MHz\ncode = 35\nfreq_mhz = 801.4\n")
    record = tmp_path / "model" / "tt" / "spec" / "model" / "tt"
    record.mkdir(parents=True)
    (record / "command.log").write_text("f0_mhz = 666.44\n")
    return tmp_path


def fill(text, run):
    return make_datasheet.fill(text, run / "signoff", run / "model", "the test run")


def test_rows_figures_and_records(run):
    assert fill("{clock@tt:.1f}", run) == "794.8"
    assert fill("{clock@min:.1f} to {clock@max:.1f}", run) == "790.2 to 801.4"
    assert fill("{calibrate.code@slow:.0f} {calibrate.freq_mhz@slow}", run) == "35 801.4"
    assert fill("{record.f0_mhz@tt:.1f} in {run}", run) == "666.4 in the test run"


def test_rows_add_up(run):
    assert fill("{clock+clock@tt:.1f}", run) == "1589.6"


@pytest.mark.parametrize("text", ["{power@tt}", "{clock@typical}", "{calibrate.power_mw@slow}",
                                  "{calibrate.code@tt}", "{record.f63_mhz@tt}", "{clock+power@tt}",
                                  "{calibrate.code+freq_mhz@slow}"])
def test_missing_values_fail(run, text):
    with pytest.raises(make_datasheet.DatasheetError):
        fill(text, run)


def test_missing_run_fails(tmp_path):
    with pytest.raises(make_datasheet.DatasheetError):
        make_datasheet.fill("{clock@tt}", tmp_path, tmp_path, "none")
