import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import measure  # noqa: E402
from lacos.decks import bias_block  # noqa: E402
from lacos.spice import Corner, SimulationError, values  # noqa: E402

NOMINAL = {"vlo": 0.40, "vlo_inner": 0.50, "vhi_inner": 0.70, "vhi": 0.80, "vmid": 0.60}
# Crossings that this bench runs beside its sign-off corner (crossings/crossings.toml), each in the run at its own
# temperature: at ff with bcs HBTs, 1.14/1.425 V and 125 C the taps fall 2.8% below their nominals in one sample of
# eight, and at ff with wcs passives vhi falls 2.0% below, though at 125 C rather than the crossing's -40 C.
CROSSINGS = {125.0: {"fast": ["fast_hot_low"]}, -40.0: {"fast": ["ff_wcs"]}}


def body():
    return "\n".join([
        "vvdd vdd 0 {vdd}", "vvdda vdda 0 {vdda}",
        *bias_block(),
        "xmpump ib_pump ib_pump 0 0 sg13_lv_nmos w=20u l=8u ng=2",
        ".control", "op",
        *(f"let {name}_v = v({name})" for name in NOMINAL),
        "print " + " ".join(f"{name}_v" for name in NOMINAL),
        ".endc"])


def figures(corner):
    """Each tap and vmid, their errors against the nominals and the worst error at one corner."""
    log = corner.run("bias", "bias block operating point with its consumers", body(), minutes=2)
    found = values(log)
    measured = {name: found[f"{name}_v"] for name in NOMINAL if f"{name}_v" in found}
    errors = measure.errors_pct(measured, NOMINAL)
    return measured, errors, measure.worst_magnitude(list(errors.values()))


def main():
    corner = Corner.from_environment()
    measured, errors, worst = figures(corner)

    # FIGURES (schematic, bias bench)
    for name in NOMINAL:
        print(f"{name}_v = {measured[name]:.4f}")
    for name, error in errors.items():
        print(f"{name}_err_pct = {error:.3f}")
    print(f"worst_err_pct = {worst:.3f}")

    # CROSSING CASES
    for carried_at, assigned in CROSSINGS.items():
        for crossing in corner.cases(assigned, carried_at):
            _, errors, worst = figures(corner.crossing(crossing))
            for name, error in errors.items():
                print(f"{name}_err_pct_{crossing} = {error:.3f}")
            print(f"worst_err_pct_{crossing} = {worst:.3f}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
