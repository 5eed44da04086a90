import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos.spice import Corner, SimulationError, values  # noqa: E402

DECK = Path(__file__).resolve().parent / "outbuf.sp"
FIGURES = ("freq_ghz", "vco_vppd", "swing_vppd", "tail_v", "vbc_max_v", "idd_ma")
# Crossings that this bench runs beside its sign-off corner (crossings/crossings.toml), in its 125 C run: at ss,
# 125 C with bcs passives the swing once fell to 0.598 V.
CROSSINGS = {"slow": ["ss_bcs"]}
CARRIED_AT = 125.0


def figures(corner):
    title, _, body = DECK.read_text().partition("\n")
    found = values(corner.run("outbuf", title, body))
    if missing := [name for name in FIGURES if name not in found]:
        raise SimulationError(f"{corner.name}: the deck printed no {', '.join(missing)}")
    return found


def main():
    corner = Corner.from_environment()
    # FIGURES (schematic, outbuf bench)
    found = figures(corner)
    for name in FIGURES:
        print(f"{name} = {found[name]:.5g}")
    for crossing in corner.cases(CROSSINGS, CARRIED_AT):
        found = figures(corner.crossing(crossing))
        for name in ("swing_vppd", "tail_v", "vbc_max_v"):
            print(f"{name}_{crossing} = {found[name]:.5g}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"outbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
