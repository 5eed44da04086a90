import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import measure  # noqa: E402
from lacos.decks import bias_block  # noqa: E402
from lacos.spice import Corner, SimulationError, table  # noqa: E402

RATIO = 32
FREQUENCY = 16e9
STEP = 2.0e-12  # 250 points a converter cycle; the 16 GHz input is a source, so no tank sets its period
SETTLED = 3.5e-9  # coupling biases of the dividers and the converter, and the bias block
FEEDBACK_CYCLES = 4
STOP = SETTLED + (FEEDBACK_CYCLES + 1.1) * RATIO / FREQUENCY

# The oscillator swings about 0.8 Vppd at slow and 1.6 Vppd at fast with every load on it. Typical takes the
# 1.0 Vppd of the block decks.
SWING_VPPD = {"ss": 0.8, "tt": 1.0, "ff": 1.6}


def body(corner):
    if corner.process not in SWING_VPPD:
        raise SimulationError(f"no source swing for process {corner.process}")
    amplitude = SWING_VPPD[corner.process] / 4
    return "\n".join([
        "vvdd vdd 0 {vdd}", "vvdda vdda 0 {vdda}",

        # 50 ohm stands in for the tank impedance
        f"vsp sp vdda sin(0 {amplitude} {FREQUENCY:.6e} 0 0 0)",
        f"vsn sn vdda sin(0 {amplitude} {FREQUENCY:.6e} 0 0 180)",
        "rsp sp vcop 50", "rsn sn vcon 50",
        "cbufp vcop 0 25f", "cbufn vcon 0 25f",  # output buffer's coupling capacitors

        *bias_block(fed=("ib_div1", "ib_div2", "ib_div3")),
        "xmpump ib_pump ib_pump 0 0 sg13_lv_nmos w=20u l=8u ng=2",  # the pump's reference diode
        "xdiv1 vcop vcon d1p d1n ib_div1 vdda 0 cmldiv ntail=25 nx=2 lload=1.35u cside=10u wsw=0.8u lshift=15u",
        "xdiv2 d1p d1n d2p d2n ib_div2 vdda 0 cmldiv ntail=6 nx=1 lload=6.5u cside=20u wsw=6u lshift=6u",
        "xdiv3 d2p d2n d3p d3n ib_div3 vdda 0 cmldiv ntail=2 nx=1 lload=19.8u cside=12u wsw=6u lshift=6u",
        "vvddc vddc 0 {vdd}", "vvddac vddac 0 {vdda}",  # the converter's own supplies, for its power
        "xconv d3p d3n c2g vddc vddac 0 cml2cmos",
        "xtspc1 c2g c1g c1gb vdd 0 tspcdiv",
        "xtspc2 c1g fb fbb vdd 0 tspcdiv",
        "xpfd 0 fb vdd up upb dn dnb vdd 0 pfd", "cw_fb fb 0 10f",

        # starts the first stage off its balanced point
        "ikick d1n 0 pulse(0 1m 0 10p 10p 50p 1)",

        # The tspcdiv latches float while their clock is low, and the operating point fails at slow and cold.
        # A 1 Tohm shunt on every node gives it a solution and leaks far less than the junctions.
        ".options method=trap rshunt=1e12",
        f".tran {STEP:.3e} {STOP:.4e} 0 {STEP:.3e}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save v(vcop) v(vcon) v(d3p) v(d3n) v(c2g) v(fb) i(vvddc) i(vvddac)", "run",
        "wrdata divider.dat v(vcop) v(vcon) v(d3p) v(d3n) v(c2g) v(fb) i(vvddc) i(vvddac)",
        ".endc"])


def main():
    corner = Corner.from_environment()
    corner.run("divider", "divider chain from a 16 GHz source", body(corner))
    data = table(corner.folder / "divider.dat")
    time = data["time"]

    source = measure.crossings(time, data["v(vcop)"] - data["v(vcon)"], 0.0)
    feedback = measure.crossings(time, data["v(fb)"], corner.vdd / 2)
    feedback = feedback[feedback > SETTLED]
    if feedback.size < FEEDBACK_CYCLES + 1:
        raise measure.MeasureError(f"{feedback.size} feedback edges after {SETTLED * 1e9:.1f} ns, "
                                   f"{FEEDBACK_CYCLES + 1} needed")
    source = source[(source > SETTLED) & (source < feedback[FEEDBACK_CYCLES])]
    counts = measure.division_ratios(feedback[:FEEDBACK_CYCLES + 1], measure.period(source, least=RATIO))
    ratio = counts[np.argmax(np.abs(counts - RATIO))]

    duty = measure.duty_pct(time, data["v(c2g)"], corner.vdd / 2, SETTLED)
    stage3 = data["v(d3p)"] - data["v(d3n)"]
    late = time > SETTLED
    power = -(np.mean(data["i(vvddc)"][late]) * corner.vdd + np.mean(data["i(vvddac)"][late]) * corner.vdda)

    # FIGURES (schematic, divider bench)
    print(f"fb_ratio = {ratio}")
    print(f"count_error = {int(np.max(np.abs(counts - RATIO)))}")
    print(f"duty_pct = {np.mean(duty):.2f}")
    print(f"duty_min_pct = {np.min(duty):.2f}")
    print(f"duty_max_pct = {np.max(duty):.2f}")
    print(f"stage3_vppd = {np.ptp(stage3[late]):.3f}")
    print(f"converter_power_uw = {power * 1e6:.1f}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
