import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests" / "cal_codes_tb.sv"
RTL = ROOT / "rtl" / "sanderling_cal.sv"
TIMEOUT = 300


def run_testbench(folder):
    assert shutil.which("verilator"), "verilator is not installed"
    build = subprocess.run(
        ["verilator", "--binary", "--timing", "-Wall", "-Wno-fatal", "--no-sched-zero-delay",
         "--top-module", "cal_codes_tb", "-Mdir", str(folder), str(TESTBENCH), str(RTL)],
        capture_output=True, text=True, timeout=TIMEOUT)
    assert build.returncode == 0, build.stdout + build.stderr
    result = subprocess.run([str(folder / "Vcal_codes_tb")], capture_output=True, text=True,
                            timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_every_final_code_is_held_before_done(tmp_path):
    output = run_testbench(tmp_path / "codes")
    found = re.findall(r"^cal_codes failures = (\d+)$", output, re.M)
    assert len(found) == 1, f"no failure count in the testbench output:\n{output}"
    assert int(found[0]) == 0, output
