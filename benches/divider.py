import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import measure  # noqa: E402
from lacos.decks import bias_block, divider_stage  # noqa: E402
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
# Crossings that this bench runs beside its sign-off corner (crossings/crossings.toml), in its 125 C run: at ss,
# 125 C with bcs passives the second stage once ran free at 8.6 GHz.
CROSSINGS = {"slow": ["ss_bcs"]}
CARRIED_AT = 125.0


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
        f"xdiv1 vcop vcon d1p d1n ib_div1 vdda 0 cmldiv {divider_stage('xdiv1')}",
        f"xdiv2 d1p d1n d2p d2n ib_div2 vdda 0 cmldiv {divider_stage('xdiv2')}",
        f"xdiv3 d2p d2n d3p d3n ib_div3 vdda 0 cmldiv {divider_stage('xdiv3')}",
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


def figures(corner):
    """The chain's count, the converter's duty, the third stage's swing and the converter's power at one corner."""
    corner.run("divider", "divider chain from a 16 GHz source", body(corner))
    data = table(corner.folder / "divider.dat")
    time = data["time"]

    source = measure.crossings(time, data["v(vcop)"] - data["v(vcon)"], 0.0)
    feedback = measure.crossings(time, data["v(fb)"], corner.vdd / 2)
    feedback = feedback[feedback > SETTLED]
    if feedback.size < FEEDBACK_CYCLES + 1:
        raise measure.MeasureError(f"{corner.name}: {feedback.size} feedback edges after {SETTLED * 1e9:.1f} ns, "
                                   f"{FEEDBACK_CYCLES + 1} needed")
    source = source[(source > SETTLED) & (source < feedback[FEEDBACK_CYCLES])]
    counts = measure.division_ratios(feedback[:FEEDBACK_CYCLES + 1], measure.period(source, least=RATIO))
    ratio = counts[np.argmax(np.abs(counts - RATIO))]

    duty = measure.duty_pct(time, data["v(c2g)"], corner.vdd / 2, SETTLED)
    stage3 = data["v(d3p)"] - data["v(d3n)"]
    late = time > SETTLED
    power = -(np.mean(data["i(vvddc)"][late]) * corner.vdd + np.mean(data["i(vvddac)"][late]) * corner.vdda)
    return {"fb_ratio": f"{ratio}", "count_error": f"{int(np.max(np.abs(counts - RATIO)))}",
            "duty_pct": f"{np.mean(duty):.2f}", "duty_min_pct": f"{np.min(duty):.2f}",
            "duty_max_pct": f"{np.max(duty):.2f}", "stage3_vppd": f"{np.ptp(stage3[late]):.3f}",
            "converter_power_uw": f"{power * 1e6:.1f}"}


def main():
    corner = Corner.from_environment()
    # FIGURES (schematic, divider bench)
    for name, value in figures(corner).items():
        print(f"{name} = {value}")
    # Each crossing case prints the count of the chain with the crossing's corners, temperature and supplies
    for crossing in corner.cases(CROSSINGS, CARRIED_AT):
        found = figures(corner.crossing(crossing))
        print(f"fb_ratio_{crossing} = {found['fb_ratio']}")
        print(f"stage3_vppd_{crossing} = {found['stage3_vppd']}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")

if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
