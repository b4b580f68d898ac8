import itertools
import json
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .drawn import write_drawn_ring
from .spice import RUN_DIR, corner_values, kit_sigmas, model_lines, parse_records, run_deck

# STAGE GEOMETRY
# The switching pair sits at the output and the starvers at the rails. The switches
# stay at minimum length, since a longer switch only slows the part of the edge that
# the starver should set.
P_TO_N = 2.0
STARVE_P_TO_N = 3.0
SWITCH_L = 0.13e-6
GEOMETRY = ("weff", "aspect", "sl")

# Single-finger PMOS in the kit's model loses current per micron above about 12 um
# (at 0.13 to 0.8 um length, 24 um carries less than 12 um), so no finger is wider
# than this. Both starvers take the same finger count.
FINGER_MAX = 10e-6

# COARSE GRID
# Switch width weff = wn + wp, starver aspect swn/sl and starver length sl. Each
# geometry is run at currents around its own 800 MHz estimate, so every point lies
# in the band that codes 0 to 63 can reach.
WEFF = (3.0e-6, 6.0e-6, 12.0e-6)
ASPECT = (8.0, 20.0)
STARVE_L = (0.3e-6, 0.6e-6)
COARSE_CURRENT = (0.6, 1.0, 1.6)

# LOCAL GRID
# Geometry at two levels around the previous solution, 22% apart, and currents from
# below code 0 to above code 63 of that solution. A variable that sat on a face of
# the previous box gets a box that extends past that face.
LOCAL_SPAN = 1.22
LOCAL_CURRENTS = 4
CURRENT_MARGIN = 1.06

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


def landing_estimate(weff, aspect, sl):
    """Rough starving current for 800 MHz at tt, from ring runs over the coarse grid."""
    return 17.6e-6 * (weff / 1e-6) ** 1.04 * aspect ** -0.28 * (sl / 1e-6) ** -0.61


def starver_widths(point):
    swn = point["aspect"] * point["sl"]
    return swn, swn * STARVE_P_TO_N


def fingers(width):
    return max(1, math.ceil(width / FINGER_MAX - 1e-6))


# SWEEP PLANS
def coarse_plan():
    points = []
    for weff, aspect, sl in itertools.product(WEFF, ASPECT, STARVE_L):
        centre = landing_estimate(weff, aspect, sl)
        for factor in COARSE_CURRENT:
            points.append({"weff": weff, "aspect": aspect, "sl": sl, "i": centre * factor})
    centre = {name: math.exp(np.mean(np.log(values)))
              for name, values in (("weff", WEFF), ("aspect", ASPECT), ("sl", STARVE_L))}
    estimate = landing_estimate(**centre)
    probes = (estimate * COARSE_CURRENT[0], estimate * COARSE_CURRENT[-1])
    bounds = {"weff": (WEFF[0], WEFF[-1]), "aspect": (ASPECT[0], ASPECT[-1]),
              "sl": (STARVE_L[0], STARVE_L[-1])}
    return {"points": points, "centre": centre, "probes": probes, "bounds": bounds}


def local_plan(sized, low_current, high_current, limits, push=None):
    """Two levels of each geometry variable around sized, clipped to limits, and
    LOCAL_CURRENTS currents spanning low_current to high_current with a margin."""
    push = push or {}
    levels = {}
    for name in GEOMETRY:
        low, high = limits[name]
        centre = sized[name] * LOCAL_SPAN ** (0.5 * push.get(name, 0))
        bottom = min(max(centre / math.sqrt(LOCAL_SPAN), low), high / LOCAL_SPAN)
        levels[name] = (bottom, bottom * LOCAL_SPAN)
    currents = np.geomspace(low_current / CURRENT_MARGIN, high_current * CURRENT_MARGIN, LOCAL_CURRENTS)
    points = [{"weff": weff, "aspect": aspect, "sl": sl, "i": float(current)}
              for weff, aspect, sl in itertools.product(levels["weff"], levels["aspect"], levels["sl"])
              for current in currents]
    centre = {name: math.sqrt(values[0] * values[1]) for name, values in levels.items()}
    return {"points": points, "centre": centre, "probes": (float(currents[0]), float(currents[-1])),
            "bounds": {name: values for name, values in levels.items()}}


# RING BENCH
# The ring runs simulate the ring as drawn (sizing/drawn.py), written once a run.
_DRAWN = []


def drawn_ring_file():
    if not _DRAWN:
        _DRAWN.append(write_drawn_ring(RUN_DIR))
    return _DRAWN[0]


def ring_header(corner, vdd, temp, title):
    lines = [f"* {title}"]
    lines += model_lines(corner)
    lines += [
        f".temp {temp}",
        f".param vdd={vdd}",
        ".param wn=0.8u wp=1.6u l=0.13u swn=4u swp=12u sl=0.5u sng=2 ibias=40u",
        f".include {drawn_ring_file()}",
        ".options method=gear reltol=1e-4",
        "VDDR vddr 0 {vdd}",
        "VDDB vddb 0 {vdd}",
        "VEN en 0 PULSE(0 {vdd} 0.2n 20p 20p 1 2)",
        "",
        "* BENCH MIRROR DIODES",
        "* The bias lines carry 2 pF, as the mirror's filter capacitors do. Without them the",
        "* ring's gate coupling moves VBN and VBP and the starving current is lost.",
        "IBN vddb vbn {ibias}",
        "XDN vbn vbn 0 0 sg13_lv_nmos w={swn} l={sl} ng={sng}",
        "CBN vbn 0 2p",
        "IBP vbp 0 {ibias}",
        "XDP vbp vbp vddb vddb sg13_lv_pmos w={swp} l={sl} ng={sng}",
        "CBP vbp vddb 2p",
        "",
        "XR vddr 0 en vbp vbn tap sanderling_ring wn={wn} wp={wp} l={l} swn={swn} swp={swp} sl={sl} sng={sng}",
        "",
        "* BUFFER INPUT LOAD",
        "XBN 0 tap 0 0 sg13_lv_nmos w=0.42u l=0.13u",
        "XBP vddr tap vddr vddr sg13_lv_pmos w=0.84u l=0.13u",
        "",
    ]
    return lines


def stop_time(point):
    """Start-up plus five and a half periods of a ring at half its tt estimate."""
    slowest = 400e6 * point["i"] / landing_estimate(point["weff"], point["aspect"], point["sl"])
    return 0.4e-9 + 5.5 / slowest


def point_commands(index, point, vdd, extra=()):
    wn = point["weff"] / (1.0 + P_TO_N)
    swn, swp = starver_widths(point)
    lines = [
        f"alterparam wn = {wn:.4e}",
        f"alterparam wp = {wn * P_TO_N:.4e}",
        f"alterparam l = {SWITCH_L:.4e}",
        f"alterparam swn = {swn:.4e}",
        f"alterparam swp = {swp:.4e}",
        f"alterparam sl = {point['sl']:.4e}",
        f"alterparam sng = {fingers(swp)}",
        f"alterparam ibias = {point['i']:.4e}",
    ]
    lines += list(extra)
    # A failed measure keeps its old value, so every result is cleared before the run.
    lines += [
        "reset",
        "let ta = -1",
        "let tb = -2",
        "let iavg = 0",
        f"tran 5p {stop_time(point):.3e}",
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


def probe_plan(settings, centre, currents):
    points, extras, labels = [], [], []
    for current in currents:
        point = dict(centre, i=current)
        points.append(point)
        extras.append(process_commands(settings))
        labels.append((current, None, 0.0))
        for group in PROCESS:
            for sign in (1.0, -1.0):
                points.append(point)
                extras.append(process_commands(settings, group, sign * PERTURB_SIGMAS))
                labels.append((current, group, sign))
    return points, extras, labels


def sensitivities(values, labels, currents):
    """d log f per sigma of each group at each probe current, from central differences."""
    result = {}
    for current in currents:
        found = {(group, sign): value for (i, group, sign), value in zip(labels, values) if i == current}
        row = []
        for group in PROCESS:
            up, down = found[(group, 1.0)], found[(group, -1.0)]
            if up is None or down is None:
                raise RuntimeError(f"{group} perturbation did not oscillate at {current * 1e6:.0f} uA")
            row.append(float(np.log(up[0] / down[0]) / (2 * PERTURB_SIGMAS)))
        result[current] = row
    return result


# HEADROOM
def simulate_headroom(points, name, condition=SLOW_CORNER):
    """VSG of the PMOS starver as a diode at each point's current. The mirror's PMOS
    diode runs at the same density, so VDD minus this is what the DAC units get."""
    corner, vdd, temp = condition
    lines = [f"* pmos diode {name}"] + model_lines(corner) + [
        f".temp {temp}",
        f"VDD vdd 0 {vdd}",
        ".param swp=1u sl=0.5u sng=1 ibias=10u",
        "IP dp 0 {ibias}",
        "XP dp dp vdd vdd sg13_lv_pmos w={swp} l={sl} ng={sng}",
        ".control",
        "set num_threads=1",
    ]
    for index, point in enumerate(points):
        _, swp = starver_widths(point)
        lines += [f"alterparam swp = {swp:.4e}", f"alterparam sl = {point['sl']:.4e}", f"alterparam sng = {fingers(swp)}",
                  f"alterparam ibias = {point['i']:.4e}", "reset", "op", f"echo DIODE {index} $&v(dp)"]
    lines += [".endc", ".end", ""]
    result = [None] * len(points)
    for row in parse_records(run_deck("\n".join(lines), name), "DIODE", 2):
        if row is not None:
            result[int(row[0])] = vdd - row[1]
    if any(value is None for value in result):
        raise RuntimeError(f"{name}: PMOS diode operating point missing")
    return result


# SWEEPS
def sweep_job(condition, plan, tag):
    name = condition_name(condition)
    return {"condition": condition, "points": plan["points"],
            "values": simulate_points(condition, plan["points"], f"{tag}_sweep_{name}")}


def probe_job(condition, settings, plan, tag):
    name = condition_name(condition)
    points, extras, labels = probe_plan(settings, plan["centre"], plan["probes"])
    values = simulate_points(condition, points, f"{tag}_probe_{name}", extras)
    found = sensitivities(values, labels, plan["probes"])
    return {f"{current:.4e}": row for current, row in found.items()}


def run_sweeps(plan, settings, tag, workers=2):
    conditions = [NOMINAL, *ENVIRONMENT]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        sweeps = [pool.submit(sweep_job, condition, plan, tag) for condition in conditions]
        probes = [pool.submit(probe_job, condition, settings, plan, tag) for condition in conditions]
        headroom = pool.submit(simulate_headroom, plan["points"], f"{tag}_headroom")
        data = [job.result() for job in sweeps]
        for item, job in zip(data, probes):
            item["sensitivity"] = job.result()
        vsg = headroom.result()
    return {"bounds": plan["bounds"], "conditions": data,
            "headroom": {"condition": SLOW_CORNER, "points": plan["points"], "vsg": vsg}}


def save(data, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
