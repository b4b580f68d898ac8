import itertools
import json
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .spice import RING, corner_values, kit_sigmas, model_lines, parse_records, run_deck

# FIRST CUT
# Switching pair wn = 0.8u, wp = 1.6u, l = 0.13u, starvers swn = 4u, swp = 12u, sl = 0.5u.
FIRST_CUT = {"weff": 2.4e-6, "l": 0.13e-6, "swn": 4.0e-6}
P_TO_N = 2.0
STARVE_P_TO_N = 3.0
STARVE_L = 0.5e-6

# SWEEP GRID
# Local to the first cut, so that one monomial per condition stays within a few percent.
# The currents cover the starving current from code 0 to code 63 of the first cut.
WEFF = (1.8e-6, 2.4e-6, 3.2e-6)
LENGTH = (0.13e-6, 0.16e-6)
CURRENT = (32e-6, 52e-6, 85e-6)
STARVE_WN = (3.0e-6, 5.0e-6)

# SUPPLY AND TEMPERATURE
NOMINAL = ("tt", 1.20, 27.0)
ENVIRONMENT = (
    ("tt", 1.08, -20.0),
    ("tt", 1.08, 85.0),
    ("tt", 1.32, -20.0),
    ("tt", 1.32, 85.0),
)
SLOW_CORNER = ("ss", 1.08, -20.0)
FAST_CORNER = ("ff", 1.32, 85.0)

# GLOBAL PROCESS PARAMETERS
# Each uncertain parameter is one standard normal that moves a group of the kit's global
# statistical multipliers (mc_sg13g2_lv_{nmos,pmos}_* in sg13g2_moslv_stat.lib, relative
# sigma in the gauss() call) for both device types at once, each toward the side on which
# the mos_ss section of cornerMOSlv.lib lies. The ss and ff sections sit about 3 sigma
# from mos_tt in these multipliers (toxo and cjor* exactly 3 sigma, the threshold, length
# and width terms 1.5 to 7 sigma). The mobility exponent themuo and the series resistance
# rsw1 are left at typical.
PROCESS = {
    "vth": ("vfbo", "dphibo"),
    "length": ("dphibl", "dphiblw", "ctl", "thesatl", "thesatlw"),
    "width": ("dphibw", "thesatw", "muew"),
    "tox": ("toxo", "toxovo"),
    "cj": ("cjorbot", "cjorsti", "cjorgat"),
}
PERTURB_SIGMAS = 3.0
PROBE_CURRENTS = (40e-6, 80e-6)


def grid():
    return [
        {"weff": weff, "l": length, "i": current, "swn": swn}
        for weff, length, current, swn in itertools.product(WEFF, LENGTH, CURRENT, STARVE_WN)
    ]


def ring_header(corner, vdd, temp, title):
    lines = [f"* {title}"]
    lines += model_lines(corner)
    lines += [
        f".temp {temp}",
        f".param vdd={vdd}",
        ".param wn=0.8u wp=1.6u l=0.13u swn=4u swp=12u sl=0.5u ibias=40u",
        f".include {RING}",
        ".options method=gear reltol=1e-4",
        "VDDR vddr 0 {vdd}",
        "VDDB vddb 0 {vdd}",
        "VEN en 0 PULSE(0 {vdd} 0.2n 20p 20p 1 2)",
        "",
        "* BENCH MIRROR DIODES",
        "* The bias lines carry 2 pF, as the mirror's filter capacitors do. Without them the",
        "* ring's gate coupling moves VBN and VBP and the starving current is lost.",
        "IBN vddb vbn {ibias}",
        "XDN vbn vbn 0 0 sg13_lv_nmos w={swn} l={sl}",
        "CBN vbn 0 2p",
        "IBP vbp 0 {ibias}",
        "XDP vbp vbp vddb vddb sg13_lv_pmos w={swp} l={sl}",
        "CBP vbp vddb 2p",
        "",
        "XR vddr 0 en vbp vbn tap sanderling_ring wn={wn} wp={wp} l={l} swn={swn} swp={swp} sl={sl}",
        "",
        "* BUFFER INPUT LOAD",
        "XBN 0 tap 0 0 sg13_lv_nmos w=0.42u l=0.13u",
        "XBP vddr tap vddr vddr sg13_lv_pmos w=0.84u l=0.13u",
        "",
    ]
    return lines


def stop_time(current):
    """Start-up plus five and a half periods of a pessimistic ss, 1.08 V ring at this current."""
    slowest = 380e6 * (current / 32e-6) ** 0.45
    return 0.4e-9 + 5.5 / slowest


def point_commands(index, point, vdd, extra=()):
    wn = point["weff"] / (1.0 + P_TO_N)
    lines = [
        f"alterparam wn = {wn:.4e}",
        f"alterparam wp = {wn * P_TO_N:.4e}",
        f"alterparam l = {point['l']:.4e}",
        f"alterparam swn = {point['swn']:.4e}",
        f"alterparam swp = {point['swn'] * STARVE_P_TO_N:.4e}",
        f"alterparam sl = {STARVE_L:.4e}",
        f"alterparam ibias = {point['i']:.4e}",
    ]
    lines += list(extra)
    # A failed measure keeps its old value, so every result is cleared before the run.
    lines += [
        "reset",
        "let ta = -1",
        "let tb = -2",
        "let iavg = 0",
        f"tran 5p {stop_time(point['i']):.3e}",
        f"meas tran ta when v(tap)={vdd / 2} rise=2",
        f"meas tran tb when v(tap)={vdd / 2} rise=5",
        "meas tran iavg avg i(vddr) from=ta to=tb",
        "let freq = 3/(tb-ta)",
        "let idd = -iavg",
        f"echo POINT {index} $&freq $&idd",
        "destroy all",
    ]
    return lines


def ring_deck(condition, points, title, extras=None):
    corner, vdd, temp = condition
    extras = extras or [()] * len(points)
    lines = ring_header(corner, vdd, temp, title)
    lines += [".control", "set num_threads=1", "save v(tap) i(vddr)"]
    for index, (point, extra) in enumerate(zip(points, extras)):
        lines += point_commands(index, point, vdd, extra)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate_points(condition, points, name, extras=None):
    output = run_deck(ring_deck(condition, points, name, extras), name)
    records = {}
    for row in parse_records(output, "POINT", 3):
        if row is None:
            continue
        index, freq, idd = row
        if freq > 0 and idd > 0:
            records[int(index)] = (freq, idd)
    return [records.get(index) for index in range(len(points))]


def condition_name(condition):
    corner, vdd, temp = condition
    return f"{corner}_{vdd:.2f}V_{temp:+.0f}C".replace(".", "p")


# PROCESS PERTURBATIONS
def process_settings():
    """Typical value, slow-side sign and relative sigma of every multiplier in PROCESS."""
    sigmas = kit_sigmas()
    typical = corner_values("mos_tt")
    slow = corner_values("mos_ss")
    fast = corner_values("mos_ff")
    settings = {}
    for group, names in PROCESS.items():
        for device in ("nmos", "pmos"):
            for name in names:
                key = f"sg13g2_lv_{device}_{name}"
                if key not in sigmas or key not in typical:
                    raise RuntimeError(f"{key} missing from the kit's statistical or corner library")
                shift = slow[key] - typical[key] or typical[key] - fast[key]
                sign = -1.0 if shift < 0 else 1.0
                settings[key] = (group, typical[key], sign, sigmas[key])
    return settings


def process_commands(settings, moved=None, sigmas=0.0):
    """alterparam lines that put every multiplier at typical, except group moved by sigmas."""
    lines = []
    for key, (group, typical, sign, relative) in settings.items():
        value = typical + (sign * sigmas * abs(typical) * relative if group == moved else 0.0)
        lines.append(f"alterparam {key} = {value:.6g}")
    return lines


def probe_plan(settings):
    points, extras, labels = [], [], []
    for current in PROBE_CURRENTS:
        point = dict(FIRST_CUT, i=current)
        points.append(point)
        extras.append(process_commands(settings))
        labels.append((current, None, 0.0))
        for group in PROCESS:
            for sign in (1.0, -1.0):
                points.append(point)
                extras.append(process_commands(settings, group, sign * PERTURB_SIGMAS))
                labels.append((current, group, sign))
    return points, extras, labels


def sensitivities(values, labels):
    """d log f per sigma of each group at each probe current, from central differences."""
    result = {}
    for current in PROBE_CURRENTS:
        found = {(group, sign): value for (i, group, sign), value in zip(labels, values) if i == current}
        row = []
        for group in PROCESS:
            up, down = found[(group, 1.0)], found[(group, -1.0)]
            if up is None or down is None:
                raise RuntimeError(f"{group} perturbation did not oscillate at {current * 1e6:.0f} uA")
            row.append(float(np.log(up[0] / down[0]) / (2 * PERTURB_SIGMAS)))
        result[current] = row
    return result


# SWEEPS
def sweep_job(condition):
    name = condition_name(condition)
    return {"condition": condition, "points": grid(),
            "values": simulate_points(condition, grid(), f"sweep_{name}")}


def probe_job(condition, settings):
    name = condition_name(condition)
    points, extras, labels = probe_plan(settings)
    values = simulate_points(condition, points, f"probe_{name}", extras)
    return {"condition": condition, "sensitivity": {f"{k:.3e}": v for k, v in sensitivities(values, labels).items()}}


def run_sweeps(workers=2):
    settings = process_settings()
    conditions = [NOMINAL, *ENVIRONMENT]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        sweeps = [pool.submit(sweep_job, condition) for condition in conditions]
        probes = [pool.submit(probe_job, condition, settings) for condition in conditions]
        data = [job.result() for job in sweeps]
        for item, job in zip(data, probes):
            item["sensitivity"] = job.result()["sensitivity"]
    return data


def starver_dc(corner="tt", temp=27.0, vdd=1.2):
    """Square-law fit of the diode-connected starvers at STARVE_L: sqrt(I) = sqrt(K W/L) (Vgs - Vt)."""
    lines = [f"* starver dc {corner}"] + model_lines(corner) + [
        f".temp {temp}",
        f"VDD vdd 0 {vdd}",
        "IN vdd dn 10u",
        f"XN dn dn 0 0 sg13_lv_nmos w=1u l={STARVE_L}",
        "IP dp 0 10u",
        f"XP dp dp vdd vdd sg13_lv_pmos w=1u l={STARVE_L}",
        ".control",
        "set num_threads=1",
    ]
    currents = np.geomspace(2e-6, 40e-6, 9)
    for current in currents:
        lines += [f"alter IN dc = {current:.4e}", f"alter IP dc = {current:.4e}", "op",
                  f"echo DIODE {current:.4e} $&v(dn) $&v(dp)"]
    lines += [".endc", ".end", ""]
    output = run_deck("\n".join(lines), f"starver_{corner}")
    rows = [row for row in parse_records(output, "DIODE", 3) if row is not None]
    if len(rows) != len(currents):
        raise RuntimeError("starver DC run returned incomplete results")
    data = np.array(rows)
    fits = {}
    for label, vgs in (("n", data[:, 1]), ("p", vdd - data[:, 2])):
        select = data[:, 0] >= 8e-6
        slope, intercept = np.polyfit(vgs[select], np.sqrt(data[select, 0]), 1)
        threshold = -intercept / slope
        gain = slope ** 2 * STARVE_L / 1e-6  # I = gain (W/L) Vov^2
        fits[label] = {"k": gain, "vt": threshold}
    return fits


def save(data, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
