from pathlib import Path

import numpy as np

from . import measure
from .monitor import MID
from .decks import bias_block, bias_equivalent
from .stimuli import PERIOD, RATIO, REFERENCE_HZ, SOURCE_DELAY, band_sources, reference_source, sequencer, supplies
from .spice import table

ROOT = Path(__file__).resolve().parents[1]
LAG = 0.40e-9  # feedback behind the reference at the pfd when the runs start
SETTLE_STEP = 10e-12
SETTLE_STOP = 2.5e-6
OSCILLATOR_STEP = 1.25e-12  # the oscillator fit's step, so the transistor run sees the fitted frequency
SETTLED = 3.0e-9  # oscillator and dividers running in the transistor run
ENABLE = 1.0e-9  # pump enable in the transistor run
TRANSISTOR_CYCLES = 12.5


def top_level(vlock):
    """The analog top level into the converter's load, started with vctrl at vlock and the tank kicked.

    The divide-by-4 rings get a starting state too. Their clocks rest near mid-supply at the operating point,
    where a ring of half-on stages has no solution that the solver finds."""
    rings = " ".join(f"v(xpll.{ring}.s0)=0 v(xpll.{ring}.s1)={{vdd}}" for ring in ("xref4", "xfb4"))
    return "\n".join([
        "xpll ref_in b4 b3 b2 b1 b0 rst en preset outp outn clk_ref4 fb4 fbq above below above_inner below_inner "
        "mon_code5 mon_code4 mon_code3 mon_code2 mon_code1 mon_code0 early vdd vdda 0 lacos",
        *monitor_held(),
        "rconv outp outn 100", "cconvp outp 0 150f", "cconvn outn 0 150f",
        f".ic v(xpll.vctrl)={vlock:.5f} v(xpll.xfilter.nz)={vlock:.5f} "
        "v(xpll.vcop)={vdda+0.1} v(xpll.vcon)={vdda-0.1} " + rings])


def monitor_held():
    """The monitor's code pins at mid code, where the logic holds them outside a sweep."""
    return [f"vmon_code{bit} mon_code{bit} 0 {'{vdd}' if (MID >> bit) & 1 else 0}" for bit in range(6)]


def edge_errors(data, vdd, ref="v(ref)", fb="v(fb)"):
    reference = measure.crossings(data["time"], data[ref], vdd / 2)
    feedback = measure.crossings(data["time"], data[fb], vdd / 2)
    return measure.phase_errors(reference, feedback)


# SETTLING RUN
def settle_body(tuning, first_ref, ideal=(), stop=SETTLE_STOP, bias=None):
    """Every block on transistors but the oscillator and dividers, which are one behavioural phase integrator
    of the fitted cubic, and the bias block where bias gives its operating point (core_vdd, vmid).

    The bias block only sets DC levels in this run, and it is a third of each time step's cost, so with bias
    given it enters as its pump reference device with the gate held at core_vdd, and vmid from a source."""
    f3, f2, f1, f0 = np.pad(tuning.polynomial.coeffs, (4 - len(tuning.polynomial.coeffs), 0))
    phase0 = -(first_ref + LAG) * REFERENCE_HZ
    enable = first_ref - 0.3e-9
    pfd = "pfd_ideal" if "pfd" in ideal else "pfd"
    pump = "pump_ideal" if "pump" in ideal else "pump"
    return "\n".join([
        f'.include "{ROOT / "benches/loop/oscdiv.sp"}"', f'.include "{ROOT / "benches/loop/ideal.sp"}"' * bool(ideal),
        supplies(), reference_source(SOURCE_DELAY), sequencer(enable, enable, enable),
        *(bias_equivalent(*bias) if bias else bias_block()),
        "xrefrx ref_in ref vdd 0 refrx", "cw_ref ref 0 10f",
        f"xpfd ref fb rst up upb dn dnb vdd 0 {pfd}",
        f"xpump up upb dn dnb en preset vmid ib_pump vctrl vdd 0 {pump}",
        "xfilter vctrl 0 filter", "cw_vctrl vctrl 0 20f",
        f"xosc vctrl fb vdd 0 oscdiv f0={f0:.8e} f1={f1:.8e} f2={f2:.8e} f3={f3:.8e} vfit=0.6 "
        f"fnominal={RATIO * REFERENCE_HZ:.8e} phase0={phase0:.6f}",
        "cw_fb fb 0 10f",
        ".options method=trap",
        f".tran {SETTLE_STEP:.3e} {stop:.4e} 0 {SETTLE_STEP:.3e}",
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(ref) v(fb) v(vctrl)", "run",
        "wrdata settle.dat v(ref) v(fb) v(vctrl)", ".endc"])


def settle(corner, tuning, first_ref, ideal=(), stop=SETTLE_STOP, bias=None):
    """Phase error and vctrl at each reference edge from the first one that the PFD sees."""
    corner.run("settle", "settling run", settle_body(tuning, first_ref, ideal, stop, bias), minutes=70)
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
        sequencer(0.0, ENABLE if enabled else stop, reset_until),
        top_level(vlock),
        ".options method=trap",
        f".tran {OSCILLATOR_STEP:.3e} {stop:.4e} 0 {OSCILLATOR_STEP:.3e}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save v(xpll.ref) v(xpll.fb) v(xpll.vctrl) v(xpll.vcop) v(xpll.vcon) i(vvdd) i(vvdda)", "run",
        f"wrdata {'main' if enabled else 'twin'}.dat v(xpll.ref) v(xpll.fb) v(xpll.vctrl) v(xpll.vcop) v(xpll.vcon) "
        "i(vvdd) i(vvdda)", ".endc"])


def transistor_runs(corner, code, vlock):
    """Twin run with the pump disabled, then the run with it enabled, with the reference moved so that the
    feedback lags it by LAG at the first counted edge. Returns (reference edge times, phase errors, data) of
    each, by name.

    Both runs must start from the same operating point, or the dividers can start in opposite states and the
    feedback moves by half a period. So the main run enables the pump at ENABLE, while the PFD is still reset,
    and every source is the same in both runs at time zero."""
    stop = SETTLED + TRANSISTOR_CYCLES * PERIOD
    corner.run("twin", "transistor run, pump disabled",
               transistor_body(corner, code, vlock, SOURCE_DELAY, stop, stop, False), minutes=30)
    twin = table(corner.folder / "twin.dat")
    feedback = measure.crossings(twin["time"], twin["v(xpll.fb)"], corner.vdd / 2)
    reference = measure.crossings(twin["time"], twin["v(xpll.ref)"], corner.vdd / 2)
    first = feedback[feedback > SETTLED + LAG + 0.1e-9][0]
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
    """Oscillator cycles in each feedback cycle, less 32, largest magnitude, and the counts."""
    feedback = measure.crossings(data["time"], data["v(xpll.fb)"], vdd / 2)
    oscillator = measure.crossings(data["time"], data["v(xpll.vcop)"] - data["v(xpll.vcon)"], 0.0)
    feedback = feedback[feedback > SETTLED]
    if feedback.size < 3:
        raise measure.MeasureError("fewer than three feedback edges in the transistor run")
    counts = list(measure.cycles_between(feedback, oscillator))
    return int(max(abs(count - RATIO) for count in counts)), counts
