from . import sweep


def simulate_codes(sized, currents, condition=sweep.NOMINAL, name="verify"):
    """Simulated frequency of the sized ring at each code's starving current."""
    codes = sorted(currents)
    points = [{"weff": sized["weff"], "l": sized["l"], "i": currents[code], "swn": sized["swn"]}
              for code in codes]
    values = sweep.simulate_points(condition, points, f"{name}_{sweep.condition_name(condition)}")
    if any(value is None for value in values):
        raise RuntimeError(f"{name}: the sized ring did not oscillate at every code")
    return {code: value[0] for code, value in zip(codes, values)}
