import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import measure  # noqa: E402
from lacos.spice import Corner, SimulationError, table, values  # noqa: E402

DECK = Path(__file__).resolve().parent / "refidle.sp"
STOPS = ("mean", "high", "low", "open")
QUIET_AFTER = 50e-9  # from the stop, no clk_ref4 edge after this
LEVEL_SPAN = 10e-9   # ref's settled level is its average over the end of the run


def main():
    corner = Corner.from_environment()
    title, _, body = DECK.read_text().partition("\n")
    log = corner.run("refidle", title, body)
    stop = values(log).get("stop_s")
    if stop is None:
        raise measure.MeasureError("the deck printed no stop_s")

    # FIGURES (schematic, refidle bench)
    total = 0
    for name in STOPS:
        data = table(corner.folder / f"refidle_{name}.dat")
        time = data["time"]
        edges = measure.edges_after(time, data["v(clk_ref4)"], corner.vdd / 2, stop + QUIET_AFTER)
        level = measure.mean_after(time, data["v(ref)"], time[-1] - LEVEL_SPAN)
        total += edges
        print(f"{name}_edges = {edges}")
        print(f"{name}_ref_level_v = {level:.4f}")
    print(f"ref_idle_edges = {total}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"refidle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
