import os
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
PROJECT = Path(__file__).resolve().parent.parent
RING = PROJECT / "circuit" / "sanderling_ring.spice"
RUN_DIR = PROJECT / "build" / "work" / "sizing"

CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs"),
}


class SimulationError(RuntimeError):
    pass


def model_lines(corner):
    mos, res, cap = CORNERS[corner]
    return [
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
    ]


def ngspice_binary():
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice not found on PATH")
    return path


def run_deck(text, name, timeout=600):
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    binary = ngspice_binary()
    shutil.copy(SPICEINIT, RUN_DIR / ".spiceinit")
    deck = RUN_DIR / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(
        [binary, "-b", deck.name], cwd=RUN_DIR, env=env,
        capture_output=True, text=True, timeout=timeout,
    )
    (RUN_DIR / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {name} (exit {result.returncode})")
    return result.stdout


def parse_records(output, tag, fields):
    """Rows of `echo TAG ...` lines; a failed measure leaves fewer fields and gives None."""
    rows = []
    for line in output.splitlines():
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        if len(parts) != fields + 1:
            rows.append(None)
            continue
        try:
            rows.append([float(value) for value in parts[1:]])
        except ValueError:
            rows.append(None)
    return rows
