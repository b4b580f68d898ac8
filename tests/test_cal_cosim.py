import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBRARY = ROOT / "build" / "sanderling_logic_cosim.so"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"

VDD = 1.2
LIMIT = 3e-6
BITS = ["b5", "b4", "b3", "b2", "b1", "b0"]
TRACKER = ["rc_on", "gate", "clr_n"]
TIMEOUT = 300

DECK = """\
sanderling_logic {name}
.model sanderling_logic_cosim d_cosim simulation="{library}" delay=10p
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 27
.param vdd={vdd} f_base={f_base} f_step={f_step} release={release} ref_stop={ref_stop}
* XSPICE parts cut trtol to 1 unless told, which doubles the run time.
.options xtrtol=7
.include {root}/tests/cases/cal_bench.spice
.include {root}/circuit/sanderling_logic.spice
.save v(done) {saves}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {stop}
wrdata waves.txt v(done) {saves}
.endc
.end
"""


def build_library():
    assert shutil.which("make"), "make is not installed"
    assert shutil.which("ngspice"), "ngspice is not installed"
    result = subprocess.run(["make", "-f", "logic.mk", "logic"], cwd=ROOT,
                            capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert LIBRARY.is_file(), f"{LIBRARY} was not built"


def write_deck(name, case, folder):
    folder.mkdir()
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    text = DECK.format(name=name, library=LIBRARY, kit=KIT, root=ROOT, vdd=VDD,
                       saves=" ".join(f"v({node})" for node in BITS + TRACKER), **case)
    (folder / "deck.sp").write_text(text)


def read_waves(folder):
    path = folder / "waves.txt"
    assert path.is_file(), f"no waveforms in {folder}"
    table = np.genfromtxt(path, names=True)
    assert table.size > 100, f"too few points in {path}"
    names = ["time", "vdone"] + [f"v{node}" for node in BITS + TRACKER]
    assert list(table.dtype.names) == names, table.dtype.names
    time = table["time"]
    done = table["vdone"] > VDD / 2
    code = sum((table[f"v{bit}"] > VDD / 2).astype(int) << (5 - index)
               for index, bit in enumerate(BITS))
    # With TRACK low the tracker's outputs never rise.
    for node in TRACKER:
        assert np.all(table[f"v{node}"] < VDD / 2), f"{node} rose with TRACK low"
    return time, done, code


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    build_library()
    cases = tomllib.loads((CASES / "cal_cases.toml").read_text())
    base = tmp_path_factory.mktemp("cal_cosim")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")

    # Both runs at once, each in its own folder
    processes = {}
    for name, case in cases.items():
        folder = base / name
        write_deck(name, case, folder)
        log = open(folder / "ngspice.log", "w")
        processes[name] = (subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                            stdout=log, stderr=subprocess.STDOUT,
                                            env=environment), log)

    results = {}
    for name, (process, log) in processes.items():
        try:
            code = process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            process.kill()
            code = "timeout"
        log.close()
        folder = base / name
        assert code == 0, f"ngspice {name}: {code}\n" + (folder / "ngspice.log").read_text()[-2000:]
        results[name] = (cases[name], read_waves(folder))
    return results


def test_search_finds_code(runs):
    case, (time, done, code) = runs["search"]

    rises = np.flatnonzero(~done[:-1] & done[1:]) + 1
    falls = np.flatnonzero(done[:-1] & ~done[1:]) + 1
    assert len(rises) == 1, f"DONE rose {len(rises)} times"
    assert len(falls) == 0, "DONE fell"
    finish = time[rises[0]]
    assert finish - case["release"] <= LIMIT, f"DONE at {finish * 1e6:.3f} us"

    # Bits settle one output delay after DONE
    held = code[time > finish + 1e-9]
    assert held[0] == case["code"], f"code {held[0]}, expected {case['code']}"
    assert np.all(held == held[0]), "code moved after DONE"
    assert time[-1] > case["ref_stop"] + 0.2e-6, "too short a run after REFCLK stops"


def test_stalled_reference_keeps_done_low(runs):
    case, (time, done, code) = runs["stall"]
    _, (search_time, search_done, _) = runs["search"]

    assert not done.any(), f"DONE rose at {time[np.argmax(done)] * 1e6:.3f} us"
    assert time[-1] > search_time[np.argmax(search_done)] + 0.1e-6, "run ends before a search would"
    assert code[-1] != 0, "search never started"
