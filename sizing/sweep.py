import itertools
import json
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .spice import RING, model_lines, parse_records, run_deck

# SWEEP GRID
# The switching pair keeps wp = 2 wn, and the PMOS starver keeps 3 times the NMOS starver
# width, both at starver length STARVE_L.
WEFF = (0.6e-6, 1.2e-6, 2.4e-6)
LENGTH = (0.13e-6, 0.18e-6)
CURRENT = (15e-6, 25e-6, 40e-6, 65e-6)
STARVE_WN = (1.5e-6, 3.0e-6)
P_TO_N = 2.0
STARVE_P_TO_N = 3.0
STARVE_L = 0.5e-6

# SUPPLY AND TEMPERATURE
NOMINAL = ("tt", 1.20, 27.0)
ENVIRONMENT = (
    ("tt", 1.08, -20.0),
    ("tt", 1.08, 85.0),
    ("tt", 1.32, -20.0),
    ("tt", 1.32, 85.0),
)

# GLOBAL STATISTICS
# One-sigma spreads of the kit's statistical MOS library (sg13g2_moslv_stat.lib):
# mc_sg13g2_lv_{nmos,pmos}_toxo and _toxovo for oxide thickness, and _cjorbot, _cjorsti,
# _cjorgat for junction capacitance. The perturbation runs move these multipliers by
# PERTURB_SIGMAS sigma for both device types at once.
SIGMA_TOX = 0.0133
SIGMA_CJ = 0.0267
PERTURB_SIGMAS = 3.0
TOX_PARAMS = ("toxo", "toxovo")
CJ_PARAMS = ("cjorbot", "cjorsti", "cjorgat")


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
        ".param wn=0.2u wp=0.4u l=0.13u swn=1.5u swp=4.5u sl=0.5u ibias=20u",
        f".include {RING}",
        ".options method=gear reltol=1e-4",
        "VDDR vddr 0 {vdd}",
        "VDDB vddb 0 {vdd}",
        "VEN en 0 PULSE(0 {vdd} 0.2n 20p 20p 1 2)",
        "",
        "* BENCH MIRROR DIODES",
        "IBN vddb vbn PULSE(0 {ibias} 0 100p 100p 1 2)",
        "XDN vbn vbn 0 0 sg13_lv_nmos w={swn} l={sl}",
        "IBP vbp 0 PULSE(0 {ibias} 0 100p 100p 1 2)",
        "XDP vbp vbp vddb vddb sg13_lv_pmos w={swp} l={sl}",
        "",
        "XR vddr 0 en vbp vbn tap sanderling_ring wn={wn} wp={wp} l={l} swn={swn} swp={swp} sl={sl}",
        "",
        "* BUFFER INPUT LOAD",
        "XBN 0 tap 0 0 sg13_lv_nmos w=0.42u l=0.13u",
        "XBP vddr tap vddr vddr sg13_lv_pmos w=0.84u l=0.13u",
        "",
    ]
    return lines


def point_commands(index, point, vdd, extra=()):
    wn = point["weff"] / (1.0 + P_TO_N)
    stop = 20e-9 if point["i"] < 30e-6 else 14e-9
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
        f"tran 5p {stop:.3e}",
        f"meas tran ta when v(tap)={vdd / 2} rise=2",
        f"meas tran tb when v(tap)={vdd / 2} rise=6",
        "meas tran iavg avg i(vddr) from=ta to=tb",
        "let freq = 4/(tb-ta)",
        "let idd = -iavg",
        f"echo POINT {index} $&freq $&idd",
        "destroy all",
    ]
    return lines


def ring_deck(condition, points, title, extra=()):
    corner, vdd, temp = condition
    lines = ring_header(corner, vdd, temp, title)
    lines += [".control", "set num_threads=1", "save v(tap) i(vddr)"]
    for index, point in enumerate(points):
        lines += point_commands(index, point, vdd, extra)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate_points(condition, points, name, extra=()):
    output = run_deck(ring_deck(condition, points, name, extra), name)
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


def perturbation_commands(kind):
    params, sigma = (TOX_PARAMS, SIGMA_TOX) if kind == "tox" else (CJ_PARAMS, SIGMA_CJ)
    value = 1.0 + PERTURB_SIGMAS * sigma
    return [f"alterparam sg13g2_lv_{device}_{param} = {value}"
            for device in ("nmos", "pmos") for param in params]


def sensitivity_points():
    """Points at the middle width, shortest length and small starver over every current."""
    return [{"weff": WEFF[1], "l": LENGTH[0], "i": current, "swn": STARVE_WN[0]}
            for current in CURRENT[1:3]]


def sweep_condition(condition):
    name = condition_name(condition)
    points = grid()
    base = simulate_points(condition, points, f"sweep_{name}")
    probe = sensitivity_points()
    result = {"condition": condition, "points": points, "values": base, "sensitivity": {}}
    reference = simulate_points(condition, probe, f"probe_{name}")
    for kind in ("tox", "cj"):
        moved = simulate_points(condition, probe, f"probe_{kind}_{name}", perturbation_commands(kind))
        result["sensitivity"][kind] = list(zip(reference, moved))
    return result


def run_sweeps(workers=2):
    conditions = [NOMINAL, *ENVIRONMENT]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(sweep_condition, conditions))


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
    path.write_text(json.dumps(data, indent=1))
