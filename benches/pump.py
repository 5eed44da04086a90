import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import measure  # noqa: E402
from lacos.decks import bias_block  # noqa: E402
from lacos.spice import Corner, SimulationError, table  # noqa: E402

LOW, HIGH, STEP = 0.35, 0.85, 0.01
REFERENCE = 17.5e-6  # half of the nominal 35 uA pump current
# Crossings that this bench runs beside its sign-off corner (crossings/crossings.toml): ff with wcs passives is
# the pump's most extreme crossing, where the schematic pump once collapsed.
CROSSINGS = {"fast": ["ff_wcs"]}


def references(alone):
    """The bias block, or for the drawn pump alone an ideal reference current and vmid."""
    if alone:
        return [f"iib_pump vdd ib_pump {REFERENCE:.4e}", "vvmid vmid 0 0.6"]
    return bias_block()


def body(corner, alone=False):
    return "\n".join([
        "vvdd vdd 0 {vdd}", "vvdda vdda 0 {vdda}",
        *references(alone),
        "vup upsrc 0 0", "rup upsrc up 50", "vupb upbsrc 0 {vdd}", "rupb upbsrc upb 50",
        "vdn dnsrc 0 0", "rdn dnsrc dn 50", "vdnb dnbsrc 0 {vdd}", "rdnb dnbsrc dnb 50",
        "ven en 0 {vdd}", "vpreset preset 0 0",
        "xpump up upb dn dnb en preset vmid ib_pump vctrl vdd 0 pump",
        "vctrl vctrl 0 0.6",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"alter vup dc = {corner.vdd}", "alter vupb dc = 0",
        f"dc vctrl {LOW} {HIGH} {STEP}", "wrdata pump_up.dat i(vctrl)", "destroy all",
        "alter vup dc = 0", f"alter vupb dc = {corner.vdd}",
        f"alter vdn dc = {corner.vdd}", "alter vdnb dc = 0",
        f"dc vctrl {LOW} {HIGH} {STEP}", "wrdata pump_down.dat i(vctrl)",
        ".endc"])


def figures(corner, alone):
    """The worst mismatch over the window, the mean currents and where the worst lies."""
    corner.run("pump", "pump currents over the window", body(corner, alone))
    up = table(corner.folder / "pump_up.dat")
    down = table(corner.folder / "pump_down.dat")
    vctrl = up["v-sweep"]
    if not np.allclose(vctrl, down["v-sweep"]) or vctrl.min() > LOW + 1e-6 or vctrl.max() < HIGH - 1e-6:
        raise measure.MeasureError("the two sweeps do not cover the window alike")
    # The source's current flows into vctrl when the pump sources, so up is positive and down negative.
    source, sink = up["i(vctrl)"], -down["i(vctrl)"]
    if np.any(source <= 0) or np.any(sink <= 0):
        raise measure.MeasureError("up must source and down must sink current over the whole window")
    mismatch = measure.mismatch_pct(source, sink)
    return {"mismatch_pct": f"{measure.worst(mismatch):.3f}", "iup_ua": f"{np.mean(source) * 1e6:.2f}",
            "idn_ua": f"{np.mean(sink) * 1e6:.2f}", "mismatch_at_ctrl_v": f"{vctrl[np.argmax(mismatch)]:.3f}"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--alone", action="store_true", help="the pump without the bias block")
    args = parser.parse_args()
    corner = Corner.from_environment()

    # FIGURES (schematic, pump bench)
    for name, value in figures(corner, args.alone).items():
        print(f"{name} = {value}")
    if not args.alone:
        for crossing in corner.cases(CROSSINGS):
            print(f"mismatch_pct_{crossing} = {figures(corner.crossing(crossing), False)['mismatch_pct']}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")

if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
