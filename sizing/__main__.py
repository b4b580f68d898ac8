import math
import sys
import time

from . import design, mirror, sweep
from .spice import PROJECT, RUN_DIR
from .verify import verify

RESULT = PROJECT / "sizing" / "result.txt"

# A coarse pass finds the region, then local passes refit around the solution so that
# the monomials, and the fit error added to every edge, hold where the design sits.
PASSES = 5


def si_micron(value, step):
    return f"{round(value / step) * step * 1e6:.2f}u"


def size_pass(plan, settings, tag, hint=None):
    data = sweep.run_sweeps(plan, settings, tag)
    data["hint"] = hint
    sweep.save(data, RUN_DIR / f"{tag}.json")
    program = design.Program.from_data(data)
    relaxed = program.solve(hint) or program.solve_elastic(hint)
    sized, reference, base = program.discrete(relaxed[0])
    return data, program, sized, reference, base


def inner_faces(program, sized, limits):
    """Geometry variables on a face of the local box that lies inside the global limits,
    each with the side (-1 low, +1 high) that it sits on."""
    faces = {}
    for name in sweep.GEOMETRY:
        low, high = program.limits[name]
        if sized[name] <= low * 1.01 and low > limits[name][0] * 1.01:
            faces[name] = -1
        elif sized[name] >= high / 1.01 and high < limits[name][1] / 1.01:
            faces[name] = 1
    return faces


def main():
    start = time.time()
    settings = sweep.process_settings()

    # PASSES
    plan = sweep.coarse_plan()
    limits = plan["bounds"]
    data, program, sized, reference, base = size_pass(plan, settings, "pass1")
    passes = 1
    while passes < PASSES:
        faces = inner_faces(program, sized, limits)
        if passes > 1 and not faces:
            break
        passes += 1
        plan = sweep.local_plan(sized, program.current(sized, 0), program.current(sized, 63), limits, faces)
        data, program, sized, reference, base = size_pass(plan, settings, f"pass{passes}", hint=sized)
    sweep.save(data, RUN_DIR / "sweep.json")

    named = program.named_constraints(sized)
    worst_name, margin = max(named, key=lambda item: item[1])
    feasible = margin <= 0
    face = inner_faces(program, sized, limits)

    # CHECKS
    currents = {code: program.current(sized, code) for code in (0, 32, 63)}
    simulated, at32, exponent, spread = verify(sized, currents)
    predicted = program.report(sized)
    bracket = (at32[sweep.SLOW_CORNER] >= predicted["f_code32_slowest_mhz"] * 1e6
               and at32[sweep.FAST_CORNER] <= predicted["f_code32_fastest_mhz"] * 1e6)
    iout = {code: (base + code) * sized["unit"] for code in (32, 63)}
    widths = mirror.calibrate(sized, sized["ratio"], iout[32])
    dac_node = mirror.headroom(widths, iout[63])

    # RESULT
    wn = sized["weff"] / (1 + sweep.P_TO_N)
    swn, swp = sweep.starver_widths(sized)
    values = [
        ("ring_wn", si_micron(wn, 0.01e-6)),
        ("ring_wp", si_micron(sweep.P_TO_N * wn, 0.01e-6)),
        ("ring_l", si_micron(sweep.SWITCH_L, 0.01e-6)),
        ("starve_wn", si_micron(swn, 0.05e-6)),
        ("starve_wp", si_micron(swp, 0.05e-6)),
        ("starve_l", si_micron(sized["sl"], 0.01e-6)),
        ("starve_fingers", str(sweep.fingers(swp))),
        ("mirror_ratio", f"{sized['ratio']:.2f}"),
        ("mirror_xp1_w", si_micron(widths["wp1"], 0.05e-6)),
        ("mirror_xp1_ng", str(widths["np1"])),
        ("mirror_xp3_w", si_micron(widths["wp3"], 0.05e-6)),
        ("mirror_xn1_w", si_micron(widths["wn1"], 0.05e-6)),
        ("ref_units", str(reference)),
        ("base_units", str(base)),
        ("unit_current_na", f"{design.IREF / reference * 1e9:.2f}"),
        ("starve_current_code0_ua", f"{currents[0] * 1e6:.2f}"),
        ("starve_current_code32_ua", f"{currents[32] * 1e6:.2f}"),
        ("starve_current_code63_ua", f"{currents[63] * 1e6:.2f}"),
        ("supply_current_code63_ua", f"{program.supply_current(sized) * 1e6:.1f}"),
        ("feasible", "yes" if feasible else "no"),
        ("worst_violation_percent", f"{max(math.expm1(margin), 0.0) * 100:.1f}"),
        ("worst_constraint", worst_name),
        ("worst_slack_percent", f"{max(-math.expm1(margin), 0.0) * 100:.1f}"),
        ("passes", str(passes)),
        ("local_box_face", " ".join(face) if face else "none"),
        ("yield", f"{design.YIELD}"),
        ("gamma", f"{program.radius ** 2:.3f}"),
        ("uncertain_parameters", " ".join(design.UNCERTAIN)),
    ]
    values += [(key, f"{value:.3f}" if key.endswith("_v") else f"{value:.1f}") for key, value in predicted.items()]
    values += [("dac_node_code63_ss_1p08V_-20C_v", f"{dac_node:.3f}")]
    values += [(f"f_code{code}_tt_simulated_mhz", f"{simulated[code] / 1e6:.1f}") for code in (0, 32, 63)]
    values += [(f"f_code32_{sweep.condition_name(condition)}_simulated_mhz", f"{value / 1e6:.1f}")
               for condition, value in at32.items() if condition != sweep.NOMINAL]
    values += [
        ("simulated_exponent_tt_code0_to_63", f"{exponent:.3f}"),
        ("simulated_spread_code32", f"{spread:.3f}"),
        ("corner_bracket", "yes" if bracket else "no"),
        ("fit_vsg_max_ss_1p08V_-20C", f"{program.headroom.error['max']:.4f}"),
    ]
    for model in program.models:
        name = sweep.condition_name(model.condition)
        values += [
            (f"fit_freq_rms_{name}", f"{model.freq_error['rms']:.4f}"),
            (f"fit_freq_max_{name}", f"{model.freq_error['max']:.4f}"),
            (f"fit_idd_rms_{name}", f"{model.idd_error['rms']:.4f}"),
            (f"fit_freq_current_exponent_{name}", f"{model.exponent:.3f}"),
            (f"dropped_points_{name}", str(model.dropped)),
            (f"logf_per_sigma_code32_{name}", " ".join(f"{value:+.4f}" for value in model.spread(currents[32]))),
        ]
    values.append(("run_seconds", f"{time.time() - start:.0f}"))

    lines = ["# Generated by make sizing (python3 -m sizing). Do not edit by hand."]
    lines += [f"{key} = {value}" for key, value in values]
    RESULT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if not feasible:
        # Infeasible is a result, so the run still succeeds and the other blocks get a design.
        print(f"sizing: no design meets every robust constraint, worst {worst_name} by "
              f"{math.expm1(margin) * 100:.1f}%; result.txt holds the least-violating design",
              file=sys.stderr)


if __name__ == "__main__":
    main()
