import re

import numpy as np

from . import sweep
from .spice import PROJECT, model_lines, parse_records, run_deck

MIRROR = PROJECT / "circuit" / "sanderling_mirror.spice"
CASCODE_L = 0.3e-6

# Devices whose size follows the sizing: width, length and finger parameters. The PMOS
# cascodes keep their own length.
SIZED = {
    "XP1": ("wp1", "sl", "np1"),
    "XP2": ("wp1", None, "np1"),
    "XP3": ("wp3", "sl", "np3"),
    "XP4": ("wp3", None, "np3"),
    "XN1": ("wn1", "sl", "nn1"),
    "XN2": ("wn1", "sl", "nn1"),
}
WIDTH_FACTORS = np.geomspace(0.4, 2.5, 15)


def parametric_mirror():
    """The mirror subcircuit with the sized devices' w (and l) taken from parameters."""
    lines = []
    found = set()
    for line in MIRROR.read_text().splitlines():
        name = line.split()[0] if line.split() else ""
        if name in SIZED:
            width, length, count = SIZED[name]
            line = re.sub(r" ng=\S+", "", line)
            line = re.sub(r"\bw=\S+", f"w={{{width}}} ng={{{count}}}", line)
            if length:
                line = re.sub(r"\bl=\S+", f"l={{{length}}}", line)
            found.add(name)
        lines.append(line)
    missing = set(SIZED) - found
    if missing:
        raise RuntimeError(f"mirror devices not found: {' '.join(sorted(missing))}")
    return "\n".join(lines)


def mirror_deck(condition, sizes, iout, trials, title):
    """Mirror fed by iout beside bench diodes of starver size at the starving current."""
    corner, vdd, temp = condition
    lines = [f"* {title}"] + model_lines(corner) + [
        f".temp {temp}",
        f".param wp1={sizes['wp1']:.4e} wp3={sizes['wp3']:.4e} wn1={sizes['wn1']:.4e} sl={sizes['sl']:.4e}",
        f".param np1={sizes['np1']} np3={sizes['np3']} nn1={sizes['nn1']}",
        parametric_mirror(),
        f"VDD vdd 0 {vdd}",
        f"VEN en 0 {vdd}",
        f"IOUT iout 0 {iout:.4e}",
        "XM vdd 0 en iout vbp vbn sanderling_mirror",
        f"IBP dp 0 {sizes['i']:.4e}",
        f"XDP dp dp vdd vdd sg13_lv_pmos w={sizes['swp']:.4e} l={sizes['sl']:.4e} ng={sizes['nn1']}",
        f"IBN vdd dn {sizes['i']:.4e}",
        f"XDN dn dn 0 0 sg13_lv_nmos w={sizes['swn']:.4e} l={sizes['sl']:.4e} ng={sizes['nn1']}",
        ".control",
        "set num_threads=1",
    ]
    for index, (parameter, value) in enumerate(trials):
        lines += [f"alterparam {parameter} = {value:.4e}", "reset", "op",
                  f"echo TRIAL {index} $&v(vbp) $&v(vbn) $&v(dp) $&v(dn) $&v(iout)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_trials(condition, sizes, iout, trials, name):
    output = run_deck(mirror_deck(condition, sizes, iout, trials, name), name)
    rows = [row for row in parse_records(output, "TRIAL", 6) if row is not None]
    if len(rows) != len(trials):
        raise RuntimeError(f"{name}: mirror operating point failed")
    return np.array(rows)[:, 1:]


def calibrate(sized, ratio, iout):
    """Widths of XP1 and XP3 that put VBP and VBN where starver-sized diodes at
    ratio * iout would sit, at tt. The diode's low source-drain voltage under its
    wide-swing cascode makes the width ratio alone miss by tens of percent."""
    swn, swp = sweep.starver_widths(sized)
    current = ratio * iout
    count = sweep.fingers(swp)
    sizes = {"wp1": swp / ratio, "wp3": swp, "wn1": swn, "sl": sized["sl"],
             "swn": swn, "swp": swp, "i": current,
             "np1": sweep.fingers(1.3 * swp / ratio), "np3": count, "nn1": count}

    rows = run_trials(sweep.NOMINAL, sizes, iout, [("wp1", sizes["wp1"] * f) for f in WIDTH_FACTORS],
                      "mirror_xp1")
    error = rows[:, 2] - rows[:, 0]
    sizes["wp1"] = root(sizes["wp1"] * WIDTH_FACTORS, error, "XP1")

    rows = run_trials(sweep.NOMINAL, sizes, iout, [("wp3", sizes["wp3"] * f) for f in WIDTH_FACTORS],
                      "mirror_xp3")
    error = rows[:, 1] - rows[:, 3]
    sizes["wp3"] = root(sizes["wp3"] * WIDTH_FACTORS, error, "XP3")
    return sizes


def root(widths, error, name):
    order = np.argsort(error)
    if not error.min() < 0 < error.max():
        raise RuntimeError(f"{name}: no width in the trial range matches the bench diode")
    return float(np.exp(np.interp(0.0, error[order], np.log(widths[order]))))


def headroom(sizes, iout63):
    """DAC output node at code 63 in the slow corner, with the calibrated widths."""
    rows = run_trials(sweep.SLOW_CORNER, sizes, iout63, [("wp1", sizes["wp1"])], "mirror_headroom")
    return float(rows[0, 4])
