from concurrent.futures import ThreadPoolExecutor

from . import sweep


def simulate_codes(sized, currents, condition=sweep.NOMINAL, name="verify"):
    """Simulated frequency of the sized ring at each code's starving current."""
    codes = sorted(currents)
    points = [{"weff": sized["weff"], "l": sized["l"], "i": currents[code], "swn": sized["swn"]}
              for code in codes]
    values = sweep.simulate_points(condition, points, f"{name}_{sweep.condition_name(condition)}")
    if any(value is None for value in values):
        raise RuntimeError(f"{name}: the sized ring did not oscillate at {condition}")
    return {code: value[0] for code, value in zip(codes, values)}


def verify(sized, currents, workers=2):
    """Nominal frequency at every code, and the slow and fast corners at code 32."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        nominal = pool.submit(simulate_codes, sized, currents)
        corners = [pool.submit(simulate_codes, sized, {32: currents[32]}, condition, "bracket")
                   for condition in (sweep.SLOW_CORNER, sweep.FAST_CORNER)]
        return nominal.result(), [job.result()[32] for job in corners]
