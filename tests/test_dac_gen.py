import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "circuit"))

import gen_dac  # noqa: E402

SMALL = ROOT / "tests" / "cases" / "dac_result_small.txt"


def count(netlist, pattern):
    return len(re.findall(pattern, netlist, flags=re.MULTILINE))


def test_small_result_unit_counts():
    params = gen_dac.parse_result(SMALL)
    assert params == {"ref_units": 50, "base_units": 52, "unit_current_na": 400.0}

    netlist = gen_dac.build_netlist(params, "tests/cases/dac_result_small.txt", (24.0, 0.5))
    assert count(netlist, r"^XREF IREF IREF VSS VSS sg13_lv_nmos w=0.5u l=4u m=50   ; ") == 1
    assert count(netlist, r"^XBASE out IREF VSS VSS sg13_lv_nmos w=0.5u l=4u m=52   ; ") == 1
    for bit in range(6):
        assert count(netlist, rf"^XB{bit}_\d+ d{bit} IREF VSS ") == 1 << bit
        assert count(netlist, rf"^XSO{bit} out B{bit} d{bit} ") == 1
        assert count(netlist, rf"^XSD{bit} dump bn{bit} d{bit} ") == 1
    assert count(netlist, r" m=") == 2


def test_units_ordered_not_swapped():
    low = gen_dac.build_netlist({"ref_units": 60, "base_units": 90, "unit_current_na": 333.3}, "x", (24.0, 0.5))
    high = gen_dac.build_netlist({"ref_units": 90, "base_units": 60, "unit_current_na": 222.2}, "x", (24.0, 0.5))
    assert count(low, r"^XREF .* m=60   ; ") == 1 and count(low, r"^XBASE .* m=90   ; ") == 1
    assert count(high, r"^XREF .* m=90   ; ") == 1 and count(high, r"^XBASE .* m=60   ; ") == 1


def test_switch_width_scales():
    assert gen_dac.switch_width(1) == "0.50u"
    assert gen_dac.switch_width(32) == "1.92u"
    assert gen_dac.switch_width(150) == "9.00u"


@pytest.mark.parametrize(
    "text",
    [
        "ref_units = 50\nunit_current_na = 400\n",  # base missing
        "base_units = 50\nunit_current_na = 400\n",  # ref missing
        "ref_units = 50\nbase_units = 50\n",  # unit current missing
        "ref_units = fifty\nbase_units = 50\nunit_current_na = 400\n",
        "ref_units = 50\nbase_units = 50.5\nunit_current_na = 400\n",
        "ref_units = 50\nbase_units = 50\nunit_current_na = 800\n",  # off by 2
        "ref_units = 50\nbase_units = 50\nunit_current_na = 400\nbase_units = 51\n",
        "ref_units 50\nbase_units = 50\nunit_current_na = 400\n",
        "ref_units = 0\nbase_units = 50\nunit_current_na = 400\n",
    ],
)
def test_garbled_result_fails(tmp_path, text):
    path = tmp_path / "result.txt"
    path.write_text(text)
    with pytest.raises(gen_dac.ResultError):
        gen_dac.parse_result(path)


def test_missing_file_fails_from_command_line(tmp_path):
    output = tmp_path / "dac.spice"
    run = subprocess.run(
        [sys.executable, str(ROOT / "circuit" / "gen_dac.py"),
         "--result", str(tmp_path / "absent.txt"), "--output", str(output)],
        capture_output=True, text=True,
    )
    assert run.returncode != 0
    assert "no such file" in run.stderr
    assert not output.exists()


def test_committed_netlist_is_current():
    text = gen_dac.DEFAULT_OUTPUT.read_text()
    source = re.search(r"from (.*)\. Do not edit by hand", text)[1]
    if source.startswith("--units"):
        ref_units, base_units = (int(word) for word in source.split()[1:])
        params = {"ref_units": ref_units, "base_units": base_units, "unit_current_na": gen_dac.IREF_NA / ref_units}
    else:
        params = gen_dac.parse_result(ROOT / source)
    assert text == gen_dac.build_netlist(params, source, gen_dac.mirror_diode())


def test_unit_counts_from_command_line(tmp_path):
    output = tmp_path / "dac.spice"
    run = subprocess.run([sys.executable, str(ROOT / "circuit" / "gen_dac.py"), "--units", "32", "24",
                          "--output", str(output)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    netlist = output.read_text()
    assert count(netlist, r"^XREF .* m=32   ; ") == 1 and count(netlist, r"^XBASE .* m=24   ; ") == 1
    run = subprocess.run([sys.executable, str(ROOT / "circuit" / "gen_dac.py"), "--units", "0", "24",
                          "--output", str(tmp_path / "bad.spice")], capture_output=True, text=True)
    assert run.returncode != 0


def test_dump_load_follows_mirror_diode(tmp_path):
    # 24u at base 24: 32 dumped against 55 output units at code 31 gives 14.0u
    assert gen_dac.dump_width((24.0, 0.5), 24) == "14.0u"
    assert gen_dac.dump_width((12.0, 0.5), 49) == "4.8u"
    netlist = gen_dac.build_netlist({"ref_units": 32, "base_units": 24, "unit_current_na": 625.0}, "x", (24.0, 0.5))
    assert count(netlist, r"^XDUMP dl dl VDD VDD sg13_lv_pmos w=14.0u l=0.5u   ; ") == 1
    assert count(netlist, r"^XSDUMP dl EN dump VSS ") == 1
    mirror = tmp_path / "mirror.spice"
    mirror.write_text("XP1 xp1 IIN VDD VDD sg13_lv_pmos w=30u l=0.8u   ; diode\n")
    assert gen_dac.mirror_diode(mirror) == (30.0, 0.8)
    mirror.write_text("XP2 a b c d sg13_lv_pmos w=30u l=0.8u\n")
    with pytest.raises(gen_dac.ResultError):
        gen_dac.mirror_diode(mirror)
    with pytest.raises(gen_dac.ResultError):
        gen_dac.mirror_diode(tmp_path / "absent.spice")
