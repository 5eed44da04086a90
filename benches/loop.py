import argparse
import json
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import coldstart, jitter, measure, model, search  # noqa: E402
from lacos.decks import bias_block  # noqa: E402
from lacos.oscillator import bits, oscillator_body, read_frequency  # noqa: E402
from lacos.spice import Corner, SimulationError, table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RATIO = 32
REFERENCE_HZ = 492.1875e6  # 15.75 GHz, mid-range
PERIOD = 1.0 / REFERENCE_HZ
VCO_STEP = 1.25e-12  # 50 points a 16 GHz cycle, for the fit and the transistor run alike
SETTLE_STEP = 10e-12
SETTLE_STOP = 2.5e-6
LAG = 0.40e-9  # feedback behind the reference at the pfd when the runs start
SOURCE_DELAY = PERIOD / 4
RECEIVER_SETTLED = 5e-9
FIT_POINTS = (0.35, 0.45, 0.55, 0.65, 0.75, 0.85)
WINDOW_CYCLES = 500  # reference cycles in one band-search count
RANGE_HZ = (15.5e9, 16.0e9)
DETECTOR_SKEWS = (-300e-12, -40e-12, 0.0, 40e-12, 300e-12)


# STIMULI
def reference_source(delay):
    """The reference from a 50 ohm source. It starts at its mean value, so the receiver's coupling capacitor
    starts charged to its running value."""
    return trapezoid("vref", "refsrc", delay) + "\nrref refsrc ref_in 50"


def trapezoid(name, node, delay):
    """0.8 Vpp with 80 ps edges, starting at its mean mid-way up its first rising edge at delay."""
    rise, half = 80e-12, PERIOD / 2
    points = [(0, 0), (rise / 2, 0.4), (half - rise / 2, 0.4), (half + rise / 2, -0.4), (PERIOD - rise / 2, -0.4),
              (PERIOD, 0)]
    shape = " ".join(f"{time:.6e} {volts}" for time, volts in points)
    when = delay if isinstance(delay, str) else f"{delay:.6e}"
    return f"{name} {node} 0 pwl({shape}) r=0 td={when}"


def supplies():
    return "vvdd vdd 0 {vdd}\nvvdda vdda 0 {vdda}"


def logic(preset_until, enable_from, reset_until):
    """The sequencer's outputs, each switching once with a 50 ps edge (none switches at or before 0)."""
    def step(name, node, start, end, at):
        if at <= 0:
            return f"{name} {node} 0 {end}"
        return f"{name} {node} 0 pwl(0 {start} {at:.4e} {start} {at + 50e-12:.4e} {end})"
    return "\n".join([step("vpreset", "preset", "{vdd}", 0, preset_until), step("ven", "en", 0, "{vdd}", enable_from),
                      step("vrst", "rst", "{vdd}", 0, reset_until)])


def band_sources(code, vdd):
    return "\n".join(f"vb{bit} b{bit} 0 {level * vdd}" for bit, level in zip((4, 3, 2, 1, 0), bits(code)))


# FITS
def reference_edges(corner):
    """Rising edges of refrx's output for the reference source, which fix where the runs place the feedback."""
    body = "\n".join([supplies(), reference_source(SOURCE_DELAY), "xrefrx ref_in ref vdd 0 refrx", "cw_ref ref 0 10f",
                      "xpfd ref fb rst up upb dn dnb vdd 0 pfd", "vfb fb 0 0", "vrst rst 0 {vdd}",
                      ".options method=trap", f".tran {SETTLE_STEP:.3e} {RECEIVER_SETTLED + 3 * PERIOD:.4e} 0 "
                      f"{SETTLE_STEP:.3e}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
                      "wrdata fit_ref.dat v(ref)", ".endc"])
    corner.run("fit_ref", "reference receiver timing", body)
    data = table(corner.folder / "fit_ref.dat")
    edges = measure.crossings(data["time"], data["v(ref)"], corner.vdd / 2)
    edges = edges[edges > RECEIVER_SETTLED]
    if edges.size < 2:
        raise measure.MeasureError("refrx gave no settled edges")
    return edges[0]


def oscillator_points(corner, name, points):
    corner.run(name, "oscillator fit", oscillator_body(corner, name, points), minutes=20)
    return {point: read_frequency(corner, name, *point) for point in points}


def band_search(corner, vmid, reference=REFERENCE_HZ, cache=None):
    """The code that successive approximation and the neighbour check pick at vmid, counting at fvco/32."""
    cache = {} if cache is None else cache

    def count(code):
        if code not in cache:
            cache[code] = oscillator_points(corner, f"search{code}", [(code, vmid)])[code, vmid]
        return int(np.floor(cache[code] * WINDOW_CYCLES / (RATIO * reference)))

    best = search.successive_approximation(count, WINDOW_CYCLES)
    return best, dict(cache)


def fit_oscillator(corner, code, points=FIT_POINTS, name="fit"):
    found = oscillator_points(corner, name, [(code, v) for v in points])
    coefficients = np.polyfit(np.array(points) - 0.6, [found[code, v] for v in points], min(3, len(points) - 1))
    return np.poly1d(coefficients), found


def fit_pump(corner):
    body = "\n".join([
        supplies(),
        *bias_block(),
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}", "ven en 0 {vdd}", "vpreset preset 0 0",
        "xpump up upb dn dnb en preset vmid ib_pump vctrl vdd 0 pump",
        "vctrl vctrl 0 0.6",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "op", "print v(vmid)",
        f"alter vup dc = {corner.vdd}", "alter vupb dc = 0",
        "dc vctrl 0.2 1.0 0.01", "wrdata fit_up.dat i(vctrl)", "destroy all",
        "alter vup dc = 0", f"alter vupb dc = {corner.vdd}", f"alter vdn dc = {corner.vdd}", "alter vdnb dc = 0",
        "dc vctrl 0.2 1.0 0.01", "wrdata fit_down.dat i(vctrl)", ".endc"])
    log = corner.run("fit_pump", "pump fit", body)
    vmid = float(log.split("v(vmid) =")[1].split()[0])
    up, down = table(corner.folder / "fit_up.dat"), table(corner.folder / "fit_down.dat")
    grid = up["v-sweep"]
    source, sink = up["i(vctrl)"].copy(), -down["i(vctrl)"]
    return (lambda v: float(np.interp(v, grid, source))), (lambda v: float(np.interp(v, grid, sink))), vmid


def fit_reset_delay(corner):
    """Width of the up and down pulses with reference and feedback edges together."""
    body = "\n".join([
        supplies(),
        "vclk clksrc 0 pulse(0 {vdd} 0.5n 40p 40p 0.98n 2n)", "rra clksrc ref 50", "rfb clksrc fb 50",
        "vrst rst 0 0",
        "xpfd ref fb rst up upb dn dnb vdd 0 pfd",
        *bias_block(),
        "xpump up upb dn dnb en preset vmid ib_pump vctrl vdd 0 pump",
        "ven en 0 {vdd}", "vpreset preset 0 0", "vctrl vctrl 0 0.6",
        ".options method=trap",
        ".tran 1p 8.4n 0 2p",
        ".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata fit_pfd.dat v(up) v(dn)", ".endc"])
    corner.run("fit_pfd", "pfd reset pulse", body)
    data = table(corner.folder / "fit_pfd.dat")
    widths = [measure.pulse_widths(data["time"], data[name], corner.vdd / 2, after=2e-9) for name in ("v(up)", "v(dn)")]
    return float(np.mean(np.concatenate(widths)))


def fit_detector(corner, vlock, first_ref):
    """Net pump charge a cycle against the skew of feedback behind reference, with vctrl held at the lock
    voltage, as an effective skew (charge over the mean pump current) for the model."""
    stop = SOURCE_DELAY + 7 * PERIOD
    body = [supplies(), trapezoid("vref", "refsrc", SOURCE_DELAY), "rref refsrc ref_in 50",
            trapezoid("vfb", "fbsrc", "{source_delay + skew}"), "rfb fbsrc fb_in 50",
            f".param source_delay={SOURCE_DELAY:.6e} skew=0 release=0",
            "xref ref_in ref vdd 0 refrx", "xfb fb_in fb vdd 0 refrx", "cw_ref ref 0 10f", "cw_fb fb 0 10f",
            "xpfd ref fb rst up upb dn dnb vdd 0 pfd", "vrst rst 0 pwl(0 {vdd} {release} {vdd} {release + 50e-12} 0)",
            "ven en 0 {vdd}", "vpreset preset 0 0",
            *bias_block(),
            "xpump up upb dn dnb en preset vmid ib_pump vctrl vdd 0 pump", f"vctrl vctrl 0 {vlock:.5f}",
            ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames"]
    # A PFD that starts between two fixed edges can settle into either of two readings a period apart, so it is
    # released just before the earlier edge of the pair that it must see first.
    for index, skew in enumerate(DETECTOR_SKEWS):
        release = first_ref + min(skew, 0.0) - 0.3e-9
        body += [f"alterparam skew = {skew:.4e}", f"alterparam release = {release:.4e}", "reset",
                 f"tran 1p {stop:.4e} 0 2p",
                 f"wrdata detector{index}.dat v(ref) v(fb) i(vctrl)", "destroy all"]
    body.append(".endc")
    corner.run("fit_detector", "pfd and pump charge against skew", "\n".join(body))
    skews, widths = [], []
    for index in range(len(DETECTOR_SKEWS)):
        data = table(corner.folder / f"detector{index}.dat")
        reference = measure.crossings(data["time"], data["v(ref)"], corner.vdd / 2)
        feedback = measure.crossings(data["time"], data["v(fb)"], corner.vdd / 2)
        counted = reference[reference > first_ref + 0.5 * PERIOD]
        _, errors = measure.phase_errors(counted, feedback)
        # The source pushes charge into vctrl when the pump sources, so its current reads positive.
        charge = measure.charge_per_cycle(data["time"], data["i(vctrl)"], counted, 3)
        skews.append(float(np.mean(errors[:3])))
        widths.append(charge)
    order = np.argsort(skews)
    return np.array(skews)[order], np.array(widths)[order]


def fit_filter(corner):
    """R, C1 and C2 from the response of the filter to a current step."""
    body = "\n".join(["xfilter vctrl 0 filter", "istep 0 vctrl pulse(0 50u 10n 10p 10p 1 2)", "rleak vctrl 0 1g",
                      ".options method=trap", ".tran 0.1n 400n 0 0.2n",
                      ".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata fit_filter.dat v(vctrl)",
                      ".endc"])
    corner.run("fit_filter", "filter step", body)
    data = table(corner.folder / "fit_filter.dat")
    time, volts = data["time"] - 10e-9, data["v(vctrl)"]
    keep = time > 0

    def response(t, r, c1, c2):
        total = c1 + c2
        tau = r * c1 * c2 / total
        return 50e-6 * (t / total + r * c1 / total * c1 / total * (1 - np.exp(-t / tau)))

    found, _ = optimize.curve_fit(lambda t, r, c1, c2: response(t, r * 1e4, c1 * 1e-10, c2 * 1e-11),
                                  time[keep], volts[keep], p0=(1.0, 0.73, 0.42))
    return found[0] * 1e4, found[1] * 1e-10, found[2] * 1e-11


# SETTLING RUN
def settle_body(corner, frequency, first_ref, ideal=()):
    f3, f2, f1, f0 = np.pad(frequency.coeffs, (4 - len(frequency.coeffs), 0))
    phase0 = -(first_ref + LAG) * REFERENCE_HZ
    enable = first_ref - 0.3e-9
    pfd = "pfd_ideal" if "pfd" in ideal else "pfd"
    pump = "pump_ideal" if "pump" in ideal else "pump"
    return "\n".join([
        f'.include "{ROOT / "benches/loop/oscdiv.sp"}"', f'.include "{ROOT / "benches/loop/ideal.sp"}"' * bool(ideal),
        supplies(), reference_source(SOURCE_DELAY), logic(enable, enable, enable),
        *bias_block(),
        "xrefrx ref_in ref vdd 0 refrx", "cw_ref ref 0 10f",
        f"xpfd ref fb rst up upb dn dnb vdd 0 {pfd}",
        f"xpump up upb dn dnb en preset vmid ib_pump vctrl vdd 0 {pump}",
        "xfilter vctrl 0 filter", "cw_vctrl vctrl 0 20f",
        f"xosc vctrl fb vdd 0 oscdiv f0={f0:.8e} f1={f1:.8e} f2={f2:.8e} f3={f3:.8e} vfit=0.6 "
        f"fnominal={RATIO * REFERENCE_HZ:.8e} phase0={phase0:.6f}",
        "cw_fb fb 0 10f",
        ".options method=trap",
        f".tran {SETTLE_STEP:.3e} {SETTLE_STOP:.4e} 0 {SETTLE_STEP:.3e}",
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(ref) v(fb) v(vctrl)", "run",
        "wrdata settle.dat v(ref) v(fb) v(vctrl)", ".endc"])


def edge_errors(data, vdd, ref="v(ref)", fb="v(fb)"):
    reference = measure.crossings(data["time"], data[ref], vdd / 2)
    feedback = measure.crossings(data["time"], data[fb], vdd / 2)
    return measure.phase_errors(reference, feedback)


def settle(corner, frequency, first_ref, ideal=()):
    corner.run("settle", "settling run", settle_body(corner, frequency, first_ref, ideal), minutes=40)
    data = table(corner.folder / "settle.dat")
    times, errors = edge_errors(data, corner.vdd)
    after = times > first_ref - 0.2e-9
    times, errors = times[after], errors[after]
    voltages = np.interp(times, data["time"], data["v(vctrl)"])
    return times, errors, voltages


# TRANSISTOR RUN
def transistor_body(corner, code, vlock, ref_delay, reset_until, stop, enabled):
    return "\n".join([
        f'.include "{ROOT / "circuits/lacos.sp"}"',
        supplies(), reference_source(ref_delay), band_sources(code, corner.vdd),
        logic(0.0, 0.0 if enabled else stop, reset_until),
        "xpll ref_in b4 b3 b2 b1 b0 rst en preset outp outn clk_ref4 fb4 fbq above below above_inner below_inner vdd vdda 0 "
        "lacos",
        "rconv outp outn 100", "cconvp outp 0 150f", "cconvn outn 0 150f",
        f".ic v(xpll.vctrl)={vlock:.5f} v(xpll.xfilter.nz)={vlock:.5f} "
        "v(xpll.vcop)={vdda+0.1} v(xpll.vcon)={vdda-0.1}",
        ".options method=trap",
        f".tran {VCO_STEP:.3e} {stop:.4e} 0 {VCO_STEP:.3e}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save v(xpll.ref) v(xpll.fb) v(xpll.vctrl) v(xpll.vcop) v(xpll.vcon) i(vvdd) i(vvdda)", "run",
        f"wrdata {'main' if enabled else 'twin'}.dat v(xpll.ref) v(xpll.fb) v(xpll.vctrl) v(xpll.vcop) v(xpll.vcon) "
        "i(vvdd) i(vvdda)", ".endc"])


def transistor_runs(corner, code, vlock):
    """Twin run with the pump disabled, then the run with it enabled, with the reference moved so that the
    feedback lags it by LAG at the first counted edge."""
    start = 3.0e-9  # oscillator and dividers settled
    stop = start + 12.5 * PERIOD
    corner.run("twin", "transistor run, pump disabled",
               transistor_body(corner, code, vlock, SOURCE_DELAY, stop, stop, False), minutes=30)
    twin = table(corner.folder / "twin.dat")
    feedback = measure.crossings(twin["time"], twin["v(xpll.fb)"], corner.vdd / 2)
    reference = measure.crossings(twin["time"], twin["v(xpll.ref)"], corner.vdd / 2)
    first = feedback[feedback > start + LAG + 0.1e-9][0]
    shift = (first - LAG - reference[reference > 1e-9][0]) % PERIOD
    # Releasing the pfd just before the first counted reference edge lets it see that edge first.
    corner.run("main", "transistor run",
               transistor_body(corner, code, vlock, SOURCE_DELAY + shift, first - LAG - 0.3e-9, stop, True),
               minutes=30)

    # The reference only reaches the pfd and the disabled pump in the twin, so the twin's feedback edges are
    # measured against the main run's reference edges.
    main = table(corner.folder / "main.dat")
    reference = measure.crossings(main["time"], main["v(xpll.ref)"], corner.vdd / 2)
    reference = reference[reference > first - LAG - 0.2e-9]
    results = {}
    for name, data in (("twin", twin), ("main", main)):
        edges = measure.crossings(data["time"], data["v(xpll.fb)"], corner.vdd / 2)
        times, errors = measure.phase_errors(reference, edges)
        results[name] = (times, errors, data)
    return results


def count_error(data, vdd):
    """Oscillator cycles in each feedback cycle, less 32, largest magnitude."""
    feedback = measure.crossings(data["time"], data["v(xpll.fb)"], vdd / 2)
    oscillator = measure.crossings(data["time"], data["v(xpll.vcop)"] - data["v(xpll.vcon)"], 0.0)
    feedback = feedback[feedback > 3.0e-9]
    if feedback.size < 3:
        raise measure.MeasureError("fewer than three feedback edges in the transistor run")
    counts = list(measure.cycles_between(feedback, oscillator))
    return int(max(abs(count - RATIO) for count in counts)), counts


def report_transistor(corner, code, vlock, summary):
    """Run the transistor loop and its twin, print their figures, and return the start error."""
    runs = transistor_runs(corner, code, vlock)
    twin_times, twin_errors, _ = runs["twin"]
    main_times, main_errors, data = runs["main"]
    cycles = min(11, twin_errors.size, main_errors.size)
    if cycles < 11:
        raise measure.MeasureError(f"only {cycles} edge pairs in the transistor runs")
    sign = np.sign(main_errors[0])
    correction = sign * (twin_errors[10] - main_errors[10])
    count, counts = count_error(data, corner.vdd)
    window = (data["time"] >= main_times[0]) & (data["time"] <= main_times[10])
    power = -(corner.vdd * np.mean(data["i(vvdd)"][window]) + corner.vdda * np.mean(data["i(vvdda)"][window]))

    # FIGURES (transistor run: every analog block on transistors)
    print(f"tran_start_error_ps = {abs(main_errors[0]) * 1e12:.1f}")
    print(f"tran_correction_ps = {correction * 1e12:.2f}")
    print(f"tran_count_error = {count}")
    print(f"tran_power_mw = {power * 1e3:.2f}")
    summary |= {"main_errors": list(main_errors[:cycles]), "twin_errors": list(twin_errors[:cycles]),
                "counts": counts, "power_w": power}
    return abs(main_errors[0])


def report_model(corner):
    """Bandwidth and phase margin of the loop fitted at this corner, locked at both ends of the range."""
    up, down, vmid = fit_pump(corner)
    reset_delay = fit_reset_delay(corner)
    resistance, c1, c2 = fit_filter(corner)
    cache = {}
    for output in RANGE_HZ:
        reference = output / RATIO
        code, _ = band_search(corner, vmid, reference, cache)
        frequency, _ = fit_oscillator(corner, code, (0.35, 0.5, 0.6, 0.7, 0.85), f"model{code}")
        loop = model.Loop(up, down, lambda v: float(frequency(v - 0.6)), resistance, c1, c2, reset_delay, reference,
                          RATIO)
        vlock = loop.lock_voltage(0.0, 1.2)
        fc, margin = model.crossover(loop)

        # FIGURES (model, fitted at this corner)
        print(f"# {output / 1e9:.1f} GHz: code {code}, lock at {vlock:.3f} V, Kvco {loop.gain(vlock) / 1e6:.0f} MHz/V, "
              f"Icp {up(vlock) * 1e6:.1f} uA, fc {fc / 1e6:.3f} MHz")
        print(f"bandwidth_mhz = {model.bandwidth(loop) / 1e6:.3f}")
        print(f"phase_margin_deg = {margin:.2f}")
        if corner.name == "slow" and output == RANGE_HZ[-1]:
            jitter.report(corner, loop, vlock, code, reset_delay, output)
    coldstart.report(corner, up, down, vmid, reset_delay, resistance, c1, c2, cache)
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--skip-transistor", action="store_true", help="settling run only, while designing")
    parser.add_argument("--ideal", default="", help="blocks of the settling run replaced by ideal ones: pfd,pump")
    parser.add_argument("--model", action="store_true", help="fits and the model's figures at both range ends")
    parser.add_argument("--transistor-only", metavar="CODE,VLOCK", help="the transistor run alone, while designing")
    args = parser.parse_args()
    corner = Corner.from_environment()
    if args.transistor_only:
        code, vlock = args.transistor_only.split(",")
        report_transistor(corner, int(code), float(vlock), {})
        return

    if args.model:
        report_model(corner)
        return

    # FITS
    up, down, vmid = fit_pump(corner)
    code, searched = band_search(corner, vmid)
    frequency, fitted = fit_oscillator(corner, code)
    oscillator = lambda v: float(frequency(v - 0.6))
    reset_delay = fit_reset_delay(corner)
    resistance, c1, c2 = fit_filter(corner)
    loop = model.Loop(up, down, oscillator, resistance, c1, c2, reset_delay, REFERENCE_HZ, RATIO)
    vlock = loop.lock_voltage(0.2, 1.0)
    first_ref = reference_edges(corner)
    skews, charges = fit_detector(corner, vlock, first_ref)
    icp = 0.5 * (up(vlock) + down(vlock))
    loop.detector = model.detector_table(skews, charges / icp)

    # SETTLING RUN
    times, errors, voltages = settle(corner, frequency, first_ref, tuple(filter(None, args.ideal.split(","))))
    last = times > times[-1] - 8.5 * PERIOD

    # MODEL OF THE SAME START
    start_v = float(voltages[0])
    _, predicted, _ = model.simulate(loop, errors.size, start_v, float(errors[0]))
    step_error = 100 * np.max(np.abs(predicted - errors)) / abs(errors[0])

    np.savetxt(corner.folder / "settle_errors.txt", np.column_stack([times, errors, voltages, predicted]),
               header="time_s error_s vctrl_v model_error_s")
    summary = {"code": code, "searched_hz": searched, "vmid": vmid, "vlock": vlock, "reset_delay": reset_delay,
               "resistance": resistance, "c1": c1, "c2": c2, "fit_hz": {str(k): v for k, v in fitted.items()},
               "icp_up": up(vlock), "icp_down": down(vlock), "detector_skews": list(skews),
               "detector_charges": list(charges)}

    # FIGURES (settling run: transistors but for a behavioural oscillator and divider; model: fitted at this corner)
    print(f"band_code = {code}")
    print(f"lock_v = {vlock:.4f}")
    print(f"kvco_lock_mhz_v = {loop.gain(vlock) / 1e6:.1f}")
    print(f"reset_delay_ps = {reset_delay * 1e12:.1f}")
    print(f"detector_zero_ps = {np.interp(0.0, charges, skews) * 1e12:.2f}")
    print(f"settle_start_error_ps = {abs(errors[0]) * 1e12:.1f}")
    print(f"settle_error_ps = {np.max(np.abs(errors[last])) * 1e12:.2f}")
    print(f"settle_vctrl_v = {voltages[-1]:.4f}")
    print(f"step_error_pct = {step_error:.1f}")
    start_errors = [abs(errors[0])]

    if not args.skip_transistor:
        start_errors.append(report_transistor(corner, code, vlock, summary))
    print(f"start_error_ps = {min(start_errors) * 1e12:.1f}")
    (corner.folder / "loop.json").write_text(json.dumps(summary, indent=1, default=float))
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
