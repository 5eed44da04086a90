import argparse
import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import closedloop, fits, measure  # noqa: E402
from lacos.spice import Corner, SimulationError, rawfile, table  # noqa: E402
from lacos.stimuli import PERIOD, REFERENCE_HZ, SOURCE_DELAY  # noqa: E402

STOP = closedloop.SETTLE_STOP
TWIN_STOP = closedloop.SETTLED + closedloop.LAG + 0.2e-9 + PERIOD  # past the first counted feedback edge
MINUTES_PER_NS = 1.0  # time-out of the full run, which took about 0.23 CPU minutes a nanosecond
LOCKED = 20e-12  # the specification's bound on the settling run's last eight cycles


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def settling_run(corner, tuning, first_ref, stop, bias, finished):
    """The settling run, with the CPU time of every finished child when it ends."""
    result = closedloop.settle(corner, tuning, first_ref, stop=stop, bias=bias)
    finished["cpu"] = children_cpu()
    return result


def prepare(corner, stop):
    """The loop bench's fits and band search, then the twin run that places the reference. Returns the setup of
    the full run, which is also written to fullrun.json."""
    blocks = fits.fit_blocks(corner)
    with ThreadPoolExecutor(2) as pool:
        receiver = pool.submit(fits.reference_edges, corner)
        tuning = fits.tune(corner, blocks.vmid, REFERENCE_HZ)
        first_ref = receiver.result()
    loop = blocks.loop(tuning.frequency, REFERENCE_HZ)
    vlock = loop.lock_voltage(0.2, 1.0)

    # Twin with the pump preset and the PFD reset throughout, for where the feedback edges fall
    runs = corner.subfolder("transistor")
    body = closedloop.transistor_body(runs, tuning.code, blocks.vmid, SOURCE_DELAY, TWIN_STOP, TWIN_STOP, False,
                                      preset_until=TWIN_STOP)
    runs.run("twin", "full transistor run, pump preset", body, minutes=30)
    first, shift = closedloop.reference_shift(table(runs.folder / "twin.dat"), corner.vdd)
    release = first - closedloop.LAG - 0.3e-9
    setup = {"code": tuning.code, "vmid": blocks.vmid, "core_vdd": blocks.core_vdd, "vlock": vlock,
             "first_ref": first_ref, "first_feedback": first, "reference_shift": shift, "release": release,
             "stop": stop, "settle_stop": first_ref + stop - release + PERIOD,
             "fit_hz": {str(point): hz for point, hz in tuning.points.items()}}
    (corner.folder / "fullrun.json").write_text(json.dumps(setup, indent=1, default=float))
    return setup, tuning, runs


def full_body(runs, setup):
    release = setup["release"]
    return closedloop.transistor_body(runs, setup["code"], setup["vmid"], SOURCE_DELAY + setup["reference_shift"],
                                      release, setup["stop"], True, preset_until=release, name="full",
                                      streamed=True)


def report(folder, vdd, setup):
    """Edge-by-edge figures of the full run, as far as its rawfile goes, against the settling run."""
    data, whole = rawfile(folder / "transistor" / "full.raw")
    origin = setup["release"]
    times, errors, voltages = closedloop.edges_from(data, vdd, origin, "xpll.")
    numbers = closedloop.edge_numbers(times, times[0])
    settle_times, settle_errors, settle_voltages = closedloop.edges_from(
        table(folder / "settle" / "settle.dat"), vdd, setup["first_ref"] - 0.2e-9)
    settle_numbers = closedloop.edge_numbers(settle_times, settle_times[0])
    common, differences = closedloop.edge_differences(numbers, errors, settle_numbers, settle_errors)
    settled_here = settle_times[np.isin(settle_numbers, numbers)]
    settle_errors_here = settle_errors[np.isin(settle_numbers, numbers)]

    feedback = measure.crossings(data["time"], data["v(xpll.fb)"], vdd / 2)
    oscillator = measure.crossings(data["time"], data["v(xpll.vcop)"] - data["v(xpll.vcon)"], 0.0)
    counts = measure.cycles_between(feedback[feedback > closedloop.SETTLED], oscillator)

    points = [(float(key.strip("()").split(",")[1]), hz) for key, hz in setup["fit_hz"].items()]
    tuning = fits.cubic(points)
    _, offsets = closedloop.fit_offsets(feedback[feedback > origin], data["time"], data["v(xpll.vctrl)"],
                                        lambda volts: float(tuning(volts - 0.6)))

    paired = {number: index for index, number in enumerate(settle_numbers)}
    rows = [(number, time, error, volts, settle_errors[paired[number]] if number in paired else np.nan,
             settle_voltages[paired[number]] if number in paired else np.nan)
            for number, time, error, volts in zip(numbers, times, errors, voltages)]
    np.savetxt(folder / "fullrun_errors.txt", np.array(rows),
               header="edge time_s error_s vctrl_v settle_error_s settle_vctrl_v")

    last = closedloop.last_cycles_error(times, errors)
    print(f"band_code = {setup['code']}")
    print(f"lock_v = {setup['vlock']:.4f}")
    print(f"preset_v = {setup['vmid']:.4f}")
    print(f"full_complete = {int(whole)}")
    print(f"full_span_ns = {(times[-1] - times[0]) * 1e9:.1f}")
    print(f"full_edges = {times.size}")
    print(f"full_start_error_ps = {errors[0] * 1e12:.1f}")
    print(f"full_end_error_ps = {errors[-1] * 1e12:.1f}")
    print(f"full_last8_error_ps = {last * 1e12:.1f}")
    print(f"full_settled = {int(last <= LOCKED)}")
    print(f"full_vctrl_end_v = {voltages[-1]:.4f}")
    print(f"full_count_error = {int(np.max(np.abs(counts - closedloop.RATIO)))}")
    print(f"full_fit_offset_mhz = {np.median(offsets) / 1e6:.2f}")
    print(f"settle_start_error_ps = {settle_errors[0] * 1e12:.1f}")
    print(f"settle_same_span_end_error_ps = {settle_errors_here[-1] * 1e12:.1f}")
    print(f"settle_same_span_last8_error_ps = "
          f"{closedloop.last_cycles_error(settled_here, settle_errors_here) * 1e12:.1f}")
    print(f"edge_pairs = {common.size}")
    worst = int(np.argmax(np.abs(differences)))
    print(f"edge_difference_ps = {differences[worst] * 1e12:.1f}")
    print(f"edge_difference_at_edge = {common[worst]}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--read", metavar="FOLDER", type=Path,
                        help="report a run already made in FOLDER, as far as its rawfile goes")
    args = parser.parse_args()
    if args.read:
        setup = json.loads((args.read / "fullrun.json").read_text())
        report(args.read, float(os.environ.get("SIGNOFF_VDD", 1.2)), setup)
        return

    corner = Corner.from_environment()
    stop = float(os.environ.get("FULLRUN_STOP") or STOP)
    if not 20e-9 <= stop <= 20e-6:
        raise ValueError(f"FULLRUN_STOP of {stop:g} s lies outside 20 ns to 20 us")
    setup, tuning, runs = prepare(corner, stop)

    # FULL AND SETTLING RUNS side by side
    finished = {}
    with ThreadPoolExecutor(1) as pool:
        settling = pool.submit(settling_run, corner.subfolder("settle"), tuning, setup["first_ref"],
                               setup["settle_stop"], (setup["core_vdd"], setup["vmid"]), finished)
        minutes = 60 + MINUTES_PER_NS * stop * 1e9
        runs.run("full", "full transistor run", full_body(runs, setup), minutes=minutes, raw=True)
        ended = children_cpu()
        early = settling.done()
        settling.result()
    if early:
        print(f"full_cpu_s = {ended - finished['cpu']:.1f}")
    else:
        print("full run ended before the settling run, so its CPU time is only in cpu_s", file=sys.stderr)
    report(corner.folder, corner.vdd, setup)
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, ValueError, KeyError, OSError) as error:
        print(f"fullrun failed: {error}", file=sys.stderr)
        sys.exit(1)
