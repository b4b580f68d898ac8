import os
import re
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
PROJECT = Path(__file__).resolve().parent.parent
RING = PROJECT / "circuit" / "sanderling_ring.spice"
RUN_DIR = Path(os.environ.get("SIZING_RUN_DIR", PROJECT / "build" / "work" / "sizing"))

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
    binary = ngspice_binary()
    folder = RUN_DIR / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(
        [binary, "-b", deck.name], cwd=folder, env=env,
        capture_output=True, text=True, timeout=timeout,
    )
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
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


# KIT STATISTICS
def kit_sigmas(path=MODELS / "sg13g2_moslv_stat.lib"):
    """Relative one-sigma spread of every lv MOS statistical multiplier, keyed by parameter name."""
    pattern = re.compile(r"^\.param\s+mc_(sg13g2_lv_[np]mos_\w+?)\s*=\s*'gauss\(\s*\w+\s*,\s*([-+0-9.eE]+)")
    sigmas = {}
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            sigmas[match.group(1)] = float(match.group(2))
    if not sigmas:
        raise SimulationError(f"no statistical parameters found in {path}")
    return sigmas


def corner_values(section, path=MODELS / "cornerMOSlv.lib"):
    """Multipliers of the lv MOS parameters in one section (mos_tt, mos_ss, mos_ff) of the corner library."""
    values = {}
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib":
            inside = words[1] == section
            continue
        if words and words[0].lower() == ".endl":
            if inside:
                break
            continue
        match = re.match(r"\.param\s+(sg13g2_lv_[np]mos_\w+?)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if inside and match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise SimulationError(f"section {section} not found in {path}")
    return values
