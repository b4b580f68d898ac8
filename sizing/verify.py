import math
from concurrent.futures import ThreadPoolExecutor

from . import sweep


def simulate_codes(sized, currents, condition=sweep.NOMINAL, name="verify"):
    """Simulated frequency of the sized ring at each code's starving current."""
    codes = sorted(currents)
    points = [dict(sized, i=currents[code]) for code in codes]
    values = sweep.simulate_points(condition, points, f"{name}_{sweep.condition_name(condition)}")
    if any(value is None for value in values):
        raise RuntimeError(f"{name}: the sized ring did not oscillate at {condition}")
    return {code: value[0] for code, value in zip(codes, values)}


def verify(sized, currents, workers=2):
    """Nominal frequency at codes 0, 32 and 63, and every condition and corner at code 32."""
    geometry = {name: sized[name] for name in sweep.GEOMETRY}
    conditions = [*sweep.ENVIRONMENT, sweep.SLOW_CORNER, sweep.FAST_CORNER]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        nominal = pool.submit(simulate_codes, geometry, currents)
        others = [pool.submit(simulate_codes, geometry, {32: currents[32]}, condition, "bracket")
                  for condition in conditions]
        simulated = nominal.result()
        at32 = {condition: job.result()[32] for condition, job in zip(conditions, others)}
    at32[sweep.NOMINAL] = simulated[32]
    exponent = math.log(simulated[63] / simulated[0]) / math.log(currents[63] / currents[0])
    spread = max(at32.values()) / min(at32.values())
    return simulated, at32, exponent, spread
