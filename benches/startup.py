import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import measure  # noqa: E402
from lacos.spice import Corner, SimulationError, table, values  # noqa: E402

DECK = Path(__file__).resolve().parent / "startup.sp"
RAMPS = {"10n": 10e-9, "20u": 20e-6}  # as the deck names its files, and the ramp's length
NOMINAL = {"vmid": 0.60, "vlo": 0.40, "vlo_inner": 0.50, "vhi_inner": 0.70, "vhi": 0.80}
TRACES = {**{name: f"v({name})" for name in NOMINAL}, "pump": "i(vsense_pump)"}
# The bias outputs are read this long after both supplies reach their final values; the datasheet's start-up
# section asks rst_n to stay asserted for as long.
CHECK = 10e-6
BAND_PCT = 1.0   # of the working value, for the start-up time
# An operating point with a tap this far from its nominal is not the working state, and no figure can stand on it.
WORKING_PCT = 10.0


def working_point(log):
    """Each output at the deck's operating point, the working state that a start-up must reach."""
    found = values(log)
    if missing := [name for name in TRACES if f"{name}_op" not in found]:
        raise measure.MeasureError(f"the deck printed no operating point for {', '.join(missing)}")
    point = {name: found[f"{name}_op"] for name in TRACES}
    static = measure.errors_pct({name: point[name] for name in NOMINAL}, NOMINAL)
    if (worst := measure.worst_magnitude(list(static.values()))) > WORKING_PCT:
        raise measure.MeasureError(f"the operating point has a tap {worst:.1f}% from its nominal, not the working "
                                   f"state")
    return point, static


def ramp_figures(data, ramp, point):
    """At CHECK after the ramp, each output's error against its working value; the worst of them; and the time
    after the ramp from which every one stays within BAND_PCT of its working value to the end, or None where one
    ends outside."""
    time = data["time"]
    check = ramp + CHECK
    if time[-1] < check:
        raise measure.MeasureError(f"the {ramp:.3g} s ramp's run ends at {time[-1] * 1e6:.2f} us, before the check "
                                   f"at {check * 1e6:.2f} us")
    traces = {name: data[column] for name, column in TRACES.items()}
    errors = measure.errors_pct({name: np.interp(check, time, trace) for name, trace in traces.items()}, point)
    found = {f"{name}_err_pct": error for name, error in errors.items()}
    found["worst_err_pct"] = measure.worst_magnitude(list(errors.values()))
    found["pump_ua"] = 1e6 * float(np.interp(check, time, traces["pump"]))
    times = []
    for name, trace in traces.items():
        low, high = sorted(point[name] * (1 + sign * BAND_PCT / 100) for sign in (-1, 1))
        times.append(measure.time_in_band(time, trace, low, high, ramp))
    found["start_s"] = None if None in times else max(times)
    return found


def main():
    corner = Corner.from_environment()
    log = corner.run_deck(DECK, minutes=20)
    point, static = working_point(log)

    # FIGURES (startup bench, the netlist that signoff gives: the drawn pump and filter)
    for name, error in static.items():
        print(f"{name}_static_err_pct = {error:.3f}")
    print(f"pump_op_ua = {point['pump'] * 1e6:.3f}")
    worst, slowest, resting = 0.0, 0.0, []
    for name, ramp in RAMPS.items():
        found = ramp_figures(table(corner.folder / f"startup_{name}.dat"), ramp, point)
        for key in TRACES:
            print(f"{key}_err_pct_{name} = {found[f'{key}_err_pct']:.3f}")
        print(f"pump_ua_{name} = {found['pump_ua']:.3f}")
        print(f"worst_err_pct_{name} = {found['worst_err_pct']:.3f}")
        if found["start_s"] is None:
            resting.append(name)
            print(f"ramp {name}: a bias output ends the run more than {BAND_PCT:g}% from its working value, so "
                  f"there is no start-up time")
        else:
            print(f"start_us_{name} = {found['start_s'] * 1e6:.3f}")
            slowest = max(slowest, found["start_s"])
        worst = max(worst, found["worst_err_pct"])
    print(f"worst_err_pct = {worst:.3f}")
    if not resting:
        print(f"start_us = {slowest * 1e6:.3f}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
