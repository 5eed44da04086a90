import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import measure  # noqa: E402
from lacos.decks import bias_block  # noqa: E402
from lacos.spice import Corner, SimulationError, table  # noqa: E402

TAPS = {"vlo": 0.40, "vlo_inner": 0.50, "vhi_inner": 0.70, "vhi": 0.80}
COMPARATORS = [  # output, tap, sense, figure suffix
    ("above", "vhi", "above", "high"),
    ("below", "vlo", "below", "low"),
    ("above_inner", "vhi_inner", "above", "inner_high"),
    ("below_inner", "vlo_inner", "below", "inner_low"),
]

# RAMP
# 0.3 V/ms keeps the error from the comparators' delay (about 1.3 us) under 0.5 mV.
LOW, HIGH = 0.3, 0.9
HOLD, RAMP = 50e-6, 2e-3
TURN = 1.5 * HOLD + RAMP
STOP = 3 * HOLD + 2 * RAMP
SOURCE_OHMS = 100e3
# At 1 us steps the Newton iterate at a comparator's flip went to NaN in about one sample in ten at the cold
# crossings, and no smaller step recovered from it. 0.1 us takes a flip in two or three steps.
STEP = 0.1e-6
# Crossings that this bench runs beside its sign-off corner (crossings/crossings.toml): the bench once stopped in
# two of eight samples at the slow-and-cold crossing.
CROSSINGS = {"slow": ["slow_cold"]}


def references():
    """The bias block's ladder taps and ib_window, with the pump's reference diode on ib_pump."""
    return [*bias_block(window=False), "xmpump ib_pump ib_pump 0 0 sg13_lv_nmos w=20u l=8u ng=2",
            *(f"cw{tap} {tap} 0 20f" for tap in TAPS)]


def body(method):
    ramp = (f"0 {LOW} {HOLD} {LOW} {HOLD + RAMP} {HIGH} {2 * HOLD + RAMP} {HIGH} "
            f"{2 * HOLD + 2 * RAMP} {LOW} {STOP} {LOW}")
    outputs = [name for name, *_ in COMPARATORS]
    return "\n".join([
        "vvdd vdd 0 {vdd}", "vvdda vdda 0 {vdda}", "vvddw vddw 0 {vdd}",
        *references(),
        f"vramp ramp 0 pwl({ramp})", f"rramp ramp vctrl {SOURCE_OHMS:.0f}",
        "xfilter vctrl 0 filter",
        "xwindow vctrl vlo vlo_inner vhi_inner vhi ib_window above below above_inner below_inner vddw 0 window",
        *(f"cpin_{name} {name} 0 5f" for name in outputs),
        *(f"cw_{name} {name} 0 5f" for name in outputs),
        # At the default 1 pA the solver lost a comparator edge (time step too small, in the bias core) in one
        # or two of 8 samples at fast. The core's smallest branch carries 0.25 uA. With the trapezoidal rule the
        # bias block's HBT thermal node went to NaN at the inner high trip in ff_wcs sample 1; Gear's method ran
        # it, and in sample 2 it moved every trip point, offset and hysteresis by under 0.07 mV at the same CPU.
        # With the bias block's junction-sensing start-up, Gear's method stops on a time step too small in the
        # core's HBTs at a comparator flip in a few crossing samples, and trap runs them (figures()).
        f".options abstol=1e-10 method={method}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran {STEP:.3g} {STOP:.6g} 0 {STEP:.3g}",
        "wrdata window.dat v(vctrl) " + " ".join(f"v({name})" for name in outputs + list(TAPS)) + " i(vvddw)",
        ".endc"])


def figures(corner):
    """Trip points, hysteresis and offsets of the four comparators, the kick on vctrl and the static power."""
    title = "window comparators over a slow vctrl ramp"
    try:
        corner.run("window", title, body("gear"))
    except SimulationError as error:
        # A time step too small in the bias block's HBTs has stopped either method on some samples: Gear's method
        # in ff_wcs samples 4 and 7 and core_low_analog_high sample 8 with this bias block, trap in ff_wcs sample 1
        # with the one before (doc/failures.md). Trap ran the three that Gear stopped, and the two agree on the
        # trip points within 0.07 mV, so such a sample runs again on trap, and says so.
        if "timestep too small" not in str(error).lower():
            raise
        print(f"{corner.name}: Gear's method stopped on a time step too small; run again with trap")
        corner.run("window", title, body("trap"))
    data = table(corner.folder / "window.dat")
    time, vctrl = data["time"], data["v(vctrl)"]
    if time[-1] < STOP * (1 - 1e-6) or vctrl.min() > LOW + 0.01 or vctrl.max() < HIGH - 0.01:
        raise measure.MeasureError(f"{corner.name}: the ramp stopped at {time[-1] * 1e6:.1f} us or did not reach "
                                   f"{LOW} and {HIGH} V")

    found, edges = {}, []
    for output, tap, sense, suffix in COMPARATORS:
        trips = measure.trip_points(time, vctrl, data[f"v({output})"], corner.vdd / 2, TURN, sense)
        reference = np.mean(np.interp(trips["times"], time, data[f"v({tap})"]))
        found[suffix] = trips
        found[suffix]["offset"] = trips["centre"] - reference
        edges += list(trips["times"])
    kick = measure.kick(time, vctrl, edges, 2e-6, 20e-6)

    # Static power from the window's own supply, with vctrl held below and above the window; ib_window's
    # 10 uA comes from the bias block on top
    current = -data["i(vvddw)"]
    held = [(time > 0.5 * HOLD) & (time < HOLD), (time > TURN - 0.4 * HOLD) & (time < TURN + 0.4 * HOLD)]
    power = corner.vdd * max(float(np.mean(current[hold])) for hold in held)

    suffixes = ("high", "low", "inner_high", "inner_low")
    printed = {f"trip_{suffix}_v": f"{found[suffix]['assert']:.5f}" for suffix in suffixes}
    printed |= {f"hysteresis_{suffix}_mv": f"{found[suffix]['hysteresis'] * 1e3:.3f}" for suffix in suffixes}
    printed |= {f"offset_{suffix}_mv": f"{found[suffix]['offset'] * 1e3:.3f}" for suffix in suffixes}
    printed["hysteresis_least_mv"] = f"{min(trips['hysteresis'] for trips in found.values()) * 1e3:.3f}"
    printed["kick_uv"] = f"{kick * 1e6:.2f}"
    printed["power_uw"] = f"{power * 1e6:.2f}"
    return printed


def main():
    corner = Corner.from_environment()
    # FIGURES (schematic, window bench)
    for name, value in figures(corner).items():
        print(f"{name} = {value}")
    for crossing in corner.cases(CROSSINGS):
        found = figures(corner.crossing(crossing))
        for name in ("trip_inner_high_v", "trip_inner_low_v", "hysteresis_least_mv"):
            print(f"{name}_{crossing} = {found[name]}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"window bench failed: {error}", file=sys.stderr)
        sys.exit(1)
