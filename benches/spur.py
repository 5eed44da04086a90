import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import fits, measure, search, spur, static  # noqa: E402
from lacos.decks import bias_block  # noqa: E402
from lacos.spice import Corner, SimulationError, table  # noqa: E402
from lacos.stimuli import RATIO  # noqa: E402

TARGET_HZ = RATIO * static.REFERENCE_HZ
VMID = 0.6
AROUND = (0.5, 0.6, 0.7)  # the inner pair holds every accepted lock point
TRIES = 3
SETTLE_CYCLES = 6
RIPPLE_CYCLES = 4
TAPS = ("vlo", "vlo_inner", "vhi_inner", "vhi")
OUTPUTS = ("above", "below", "above_inner", "below_inner")


# OSCILLATOR
def lock_point(corner):
    """Code, lock voltage and oscillator gain for 16 GHz. The code is predicted from the two end codes at vmid
    and moved one step at a time until 16 GHz falls between its 0.5 and 0.7 V points."""
    ends = fits.oscillator_points(corner, "ends", [(0, VMID), (31, VMID)])
    falling = ends[31, VMID] < ends[0, VMID]
    code = search.predicted_code({0: ends[0, VMID], 31: ends[31, VMID]}, TARGET_HZ)
    for _ in range(TRIES):
        found = fits.oscillator_points(corner, f"tune{code}", [(code, vctrl) for vctrl in AROUND])
        low, high = found[code, AROUND[0]], found[code, AROUND[-1]]
        if min(low, high) <= TARGET_HZ <= max(low, high):
            vlock, kvco = spur.lock_point(AROUND, [found[code, vctrl] for vctrl in AROUND], TARGET_HZ)
            return code, vlock, kvco
        faster = TARGET_HZ > max(low, high)
        code += -1 if faster == falling else 1
        if not 0 <= code <= 31:
            break
    raise measure.MeasureError(f"no code within {TRIES} tries of the prediction reaches 16 GHz inside "
                               f"{AROUND[0]} to {AROUND[-1]} V")


# STEADY LOCK
def ripple_body(corner, vlock, skew, delay):
    """The PFD, pump and filter with the window comparators and their taps on vctrl, started at the lock point
    with the source skew that puts the PFD inputs at the zero of net charge, and the feedback clock at delay."""
    cycles = SETTLE_CYCLES + RIPPLE_CYCLES
    stop = static.SOURCE_DELAY + cycles * static.PERIOD + 0.4e-9
    return "\n".join([
        *bias_block(window=False), *static.detector(corner, delay),
        "xwindow vctrl vlo vlo_inner vhi_inner vhi ib_window above below above_inner below_inner vdd 0 window",
        *(f"cw_{tap} {tap} 0 20f" for tap in TAPS),
        *(f"cw_{output} {output} 0 15f" for output in OUTPUTS),  # logic input and wire
        "cvaractor vctrl 0 50f",  # the oscillator's varactor channels, at most
        f".ic v(vctrl)={vlock:.5f}",
        ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
        *static.transient("ripple", skew, stop, "v(ref) v(fb) v(vctrl) " + " ".join(f"v({name})" for name in OUTPUTS)),
        ".endc"])


def ripple(corner, vlock, skew, delay):
    """Component of vctrl at fref over the last cycles and its drift a cycle. A window output that moves over
    those cycles fails the run."""
    corner.run("ripple", "pfd, pump, filter and window in steady lock", ripple_body(corner, vlock, skew, delay))
    data = table(corner.folder / "ripple.dat")
    time, vctrl = data["time"], data["v(vctrl)"]
    reference = measure.crossings(time, data["v(ref)"], corner.vdd / 2)
    settled = reference[reference > static.SOURCE_DELAY + (SETTLE_CYCLES - 0.5) * static.PERIOD]
    if settled.size < RIPPLE_CYCLES + 1:
        raise measure.MeasureError(f"{settled.size} reference edges after settling, fewer than "
                                   f"{RIPPLE_CYCLES + 1}")
    start = settled[0] - 0.5 * static.PERIOD
    amplitude = spur.harmonic_amplitude(time, vctrl, static.REFERENCE_HZ, start, RIPPLE_CYCLES)
    means = [np.mean(np.interp(start + (cycle + np.linspace(0, 1, 401)[:-1]) * static.PERIOD, time, vctrl))
             for cycle in range(RIPPLE_CYCLES)]
    drift = measure.slope(range(RIPPLE_CYCLES), means)
    # The window must read the lock point as inside, with no output on its way across.
    for output in OUTPUTS:
        level = data[f"v({output})"][time >= start]
        if level.max() - level.min() > 0.1 * corner.vdd:
            raise measure.MeasureError(f"window output {output} moves in steady lock")
    return amplitude, drift


def main():
    corner = Corner.from_environment()
    code, vlock, kvco = lock_point(corner)
    delay = static.calibrated(corner)
    zero, outside, points, centre = static.zeros(corner, (vlock,), delay)[vlock]
    if centre:
        print(f"# {vlock:.3f} V: bracketed again around {centre * 1e12:+.2f} ps of source skew")
    for skew, charge in points:
        print(f"# {vlock:.3f} V: skew {skew * 1e12:+.2f} ps, net {charge * 1e15:+.3f} fC a cycle")
    if outside:
        print(f"# zero at {zero * 1e12:+.2f} ps lies outside the bracket, extrapolated")
    amplitude, drift = ripple(corner, vlock, static.imposed_skew(zero, points, centre), delay)

    # FIGURES (schematic, spur bench)
    print(f"# code {code}, drift {drift * 1e6:+.3f} uV a cycle")
    print(f"spur_dbc = {spur.spur_dbc(kvco, amplitude, static.REFERENCE_HZ):.2f}")
    print(f"ripple_uv = {amplitude * 1e6:.3f}")
    print(f"kvco_mhz_v = {abs(kvco) / 1e6:.1f}")
    print(f"lock_v = {vlock:.4f}")
    print(f"zero_ps = {zero * 1e12:.3f}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
