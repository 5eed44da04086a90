import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lacos import measure  # noqa: E402
from lacos.spice import Corner, SimulationError, table  # noqa: E402

DECK = ROOT / "benches" / "pfd.sp"
SCHEMATICS = [ROOT / "circuits" / "refrx.sp", ROOT / "circuits" / "tspcdiv.sp"]
PUMP = ROOT / "build" / "extracted" / "pump_merged.spice"  # `make extracted`

PERIOD = 2e-9
SETTLE_CYCLES = 2
COUNTED_CYCLES = 3
REACH = PERIOD / 4  # a pulse starts within this of its reference edge
SKEW_LIMIT = 0.2e-12  # left at the PFD inputs by the alignment and the receiver's settling


def setup(corner):
    """The include file that the deck reads from its folder."""
    missing = [path for path in [*SCHEMATICS, PUMP] if not path.exists()]
    if missing:
        raise SimulationError(f"missing {', '.join(str(path.relative_to(ROOT)) for path in missing)}")
    paths = [corner.header, corner.netlist, *SCHEMATICS, PUMP]
    (corner.folder / "pfd_setup.spice").write_text("".join(f'.include "{path}"\n' for path in paths))


def main():
    corner = Corner.from_environment()
    setup(corner)
    corner.run_deck(DECK)
    data = table(corner.folder / "pfd.dat")
    time, level = data["time"], 0.5 * data["v(vdd)"][0]
    reference = measure.crossings(time, data["v(ref)"], level)
    feedback = measure.crossings(time, data["v(fb)"], level)
    counted = reference[SETTLE_CYCLES:SETTLE_CYCLES + COUNTED_CYCLES]
    if counted.size < COUNTED_CYCLES or counted[-1] + REACH > time[-1]:
        raise measure.MeasureError(f"{reference.size} reference edges, too few for {SETTLE_CYCLES} settling and "
                                   f"{COUNTED_CYCLES} counted cycles")
    _, skews = measure.phase_errors(counted, feedback)
    if skews.size < COUNTED_CYCLES or np.any(np.abs(skews) > SKEW_LIMIT):
        raise measure.MeasureError(f"input skew {', '.join(f'{skew * 1e12:+.3f}' for skew in skews)} ps after "
                                   f"alignment, not within {SKEW_LIMIT * 1e12:g} ps")

    # The up pulse runs while up lies above upb, the down pulse while dn lies above dnb.
    up, up_levels = measure.steering_pulses(time, data["v(up)"], data["v(upb)"], counted, REACH)
    down, down_levels = measure.steering_pulses(time, data["v(dn)"], data["v(dnb)"], counted, REACH)
    offset = measure.width_offset(up, down)

    # FIGURES (pfd bench)
    print(f"offset_ps = {abs(offset) * 1e12:.3f}")
    print(f"offset_signed_ps = {offset * 1e12:.3f}")
    print(f"up_width_ps = {np.mean(up) * 1e12:.2f}")
    print(f"down_width_ps = {np.mean(down) * 1e12:.2f}")
    print(f"up_crossing_v = {np.mean(up_levels):.3f}")
    print(f"down_crossing_v = {np.mean(down_levels):.3f}")
    print(f"input_skew_ps = {np.mean(skews) * 1e12:.4f}")
    print(f"input_skew_worst_ps = {measure.worst_signed(skews) * 1e12:.4f}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
