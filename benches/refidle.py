import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import measure  # noqa: E402
from lacos.spice import Corner, SimulationError, table, values  # noqa: E402

DECK = Path(__file__).resolve().parent / "refidle.sp"
STOPS = ("mean", "high", "low", "open")
QUIET_AFTER = 50e-9  # from the stop, no clk_ref4 edge after this
LEVEL_SPAN = 10e-9   # ref's settled level is its average over the end of the run
# Crossings that this bench runs beside its sign-off corner (crossings/crossings.toml): at ff, 1.14/1.425 V,
# 125 C with bcs passives the TSPC divide-by-4 once leaked into a flip after a stop low.
CROSSINGS = {"fast": ["fast_hot_low"]}


def figures(corner):
    """clk_ref4 edges after each stop and ref's settled level, at one corner."""
    title, _, body = DECK.read_text().partition("\n")
    log = corner.run("refidle", title, body)
    stop = values(log).get("stop_s")
    if stop is None:
        raise measure.MeasureError(f"{corner.name}: the deck printed no stop_s")
    found = {}
    for name in STOPS:
        data = table(corner.folder / f"refidle_{name}.dat")
        time = data["time"]
        found[f"{name}_edges"] = measure.edges_after(time, data["v(clk_ref4)"], corner.vdd / 2, stop + QUIET_AFTER)
        found[f"{name}_ref_level_v"] = measure.mean_after(time, data["v(ref)"], time[-1] - LEVEL_SPAN)
    found["ref_idle_edges"] = sum(found[f"{name}_edges"] for name in STOPS)
    return found


def main():
    corner = Corner.from_environment()

    # FIGURES (schematic, refidle bench)
    found = figures(corner)
    for name in STOPS:
        print(f"{name}_edges = {found[f'{name}_edges']}")
        print(f"{name}_ref_level_v = {found[f'{name}_ref_level_v']:.4f}")
    print(f"ref_idle_edges = {found['ref_idle_edges']}")

    # CROSSING CASES
    for crossing in corner.cases(CROSSINGS):
        found = figures(corner.crossing(crossing))
        for name in STOPS:
            print(f"{name}_edges_{crossing} = {found[f'{name}_edges']}")
        print(f"ref_idle_edges_{crossing} = {found['ref_idle_edges']}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"refidle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
