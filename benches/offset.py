import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import measure, monitor, static  # noqa: E402
from lacos.spice import Corner, SimulationError  # noqa: E402

VOLTS = (0.35, 0.60, 0.85)
SHIFT_VOLTS = 0.60


def zeros(corner, delay):
    """Zero of net charge at each control voltage with the bracket's points, from two transients a voltage in
    one ngspice run, and two more around each zero that lay outside its first bracket."""
    found = {}
    for vctrl, (zero, outside, points, centre) in static.zeros(corner, VOLTS, delay).items():
        if centre:
            print(f"# {vctrl:.2f} V: bracketed again around {centre * 1e12:+.2f} ps of source skew")
        for skew, charge in points:
            print(f"# {vctrl:.2f} V: skew {skew * 1e12:+.2f} ps, net {charge * 1e15:+.3f} fC a cycle")
        if outside:
            print(f"# {vctrl:.2f} V: zero at {zero * 1e12:+.2f} ps lies outside the bracket, extrapolated")
        found[vctrl] = zero, points, centre
    return found


def searches(corner, found, delay):
    """The monitor's search at each zero, in one ngspice run of a transient a voltage. Returns the reading and
    the skew measured at the PFD inputs over the decisions, by voltage, and the skew's move from code 0 to 63."""
    imposed = {vctrl: static.imposed_skew(zero, points, centre) for vctrl, (zero, points, centre) in found.items()}
    corner.run("search", "monitor search at the zeros", static.search_body(corner, imposed, delay, SHIFT_VOLTS))
    results, shift = {}, None
    for vctrl in VOLTS:
        run = static.search(corner, vctrl, SHIFT_VOLTS)
        print(f"# {vctrl:.2f} V: code {run.final}, skew over the decisions {run.skews.min() * 1e12:+.3f} to "
              f"{run.skews.max() * 1e12:+.3f} ps")
        if run.ties:
            print(f"# {vctrl:.2f} V: near tie at decision {', '.join(str(index + 1) for index in run.ties)}")
        if run.late:
            print(f"# {vctrl:.2f} V: decision {', '.join(str(index + 1) for index in run.late)} settled after "
                  "the code moved, and the search kept the earlier level")
        results[vctrl] = run.reading, float(np.mean(run.skews))
        if run.held.size:
            shift = run.held[1] - run.held[0]
    if shift is None:
        raise measure.MeasureError(f"no search transient at {SHIFT_VOLTS} V held codes 0 and 63")
    return results, shift


def main():
    corner = Corner.from_environment()
    delay = static.calibrated(corner)
    found = zeros(corner, delay)
    signed = measure.worst_signed([zero for zero, _, _ in found.values()])
    results, shift = searches(corner, found, delay)
    errors = [reading - skew for reading, skew in results.values()]
    step, step_error, line_offset = monitor.line(corner)

    # FIGURES (offset bench)
    print(f"static_error_ps = {abs(signed) * 1e12:.3f}")
    print(f"static_error_signed_ps = {signed * 1e12:.3f}")
    for vctrl, (zero, _, _) in found.items():
        print(f"zero_0p{round(vctrl * 100):02d}_ps = {zero * 1e12:.3f}")
    print(f"monitor_error_ps = {abs(measure.worst_signed(errors)) * 1e12:.3f}")
    print(f"monitor_error_signed_ps = {measure.worst_signed(errors) * 1e12:.3f}")
    for vctrl, (reading, skew) in results.items():
        print(f"monitor_reading_0p{round(vctrl * 100):02d}_ps = {reading * 1e12:.3f}")
        print(f"monitor_skew_0p{round(vctrl * 100):02d}_ps = {skew * 1e12:.3f}")
    print(f"monitor_zero_shift_ps = {shift * 1e12:.4f}")
    print(f"monitor_step_ps = {step * 1e12:.4f}")
    print(f"monitor_step_error_ps = {step_error * 1e12:.4f}")
    print(f"monitor_line_offset_ps = {line_offset * 1e12:.3f}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
