import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import measure, static  # noqa: E402
from lacos.spice import Corner, SimulationError  # noqa: E402

VOLTS = (0.35, 0.60, 0.85)


def zeros(corner):
    """Zero of net charge at each control voltage, from two transients a voltage in one ngspice run."""
    corner.run("bracket", "pfd and pump net charge against skew", static.bracket_body(corner, VOLTS))
    found = {}
    for vctrl in VOLTS:
        zero, outside, points = static.zero(corner, vctrl)
        for skew, charge in points:
            print(f"# {vctrl:.2f} V: skew {skew * 1e12:+.2f} ps, net {charge * 1e15:+.3f} fC a cycle")
        if outside:
            print(f"# {vctrl:.2f} V: zero at {zero * 1e12:+.2f} ps lies outside the bracket, extrapolated")
        found[vctrl] = zero
    return found


def main():
    corner = Corner.from_environment()
    found = zeros(corner)
    signed = measure.worst_signed(list(found.values()))

    # FIGURES (schematic, offset bench)
    print(f"static_error_ps = {abs(signed) * 1e12:.3f}")
    print(f"static_error_signed_ps = {signed * 1e12:.3f}")
    for vctrl, zero in found.items():
        print(f"zero_0p{round(vctrl * 100):02d}_ps = {zero * 1e12:.3f}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
