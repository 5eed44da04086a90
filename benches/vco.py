import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import measure  # noqa: E402
from lacos.oscillator import STOP, Start, calibrate, oscillator_body, read_frequency, running_start  # noqa: E402
from lacos.spice import Corner, SimulationError  # noqa: E402

CODES = range(32)
LOCK_LOW, LOCK_HIGH = 0.35, 0.85
SEARCH_LOW, SEARCH_HIGH = 0.42, 0.78  # band-search window
INNER = (0.50, 0.70)  # search window less tolerance and temperature walk
EDGES = (LOCK_LOW, SEARCH_LOW, SEARCH_HIGH, LOCK_HIGH)
MIDDLE = 0.60
# No row reads the 0.60 V column, which only the logic bench's tables and the tuning plot need, so the sign-off
# runs leave it out (a fifth of the bench) and `make tables` and `make vco` ask for it.
VOLTS = tuple(sorted(EDGES + (MIDDLE,))) if os.environ.get("VCO_MIDDLE") == "1" else EDGES  # tuning.csv columns
WORKERS = 3
DECKS = 6  # about 21 points a deck

# Crossings that this bench runs beside its sign-off corner (crossings/crossings.toml). Each takes code 31 alone,
# the most loaded band, whose gain at the high edge is the least of every code in the full sweeps at all six
# crossings, at tt and at fast. At slow it falls on code 28, with more than twice the margin to 300 MHz/V.
CROSSINGS = {"tt": ["core_high_analog_low"], "slow": ["ss_bcs"], "fast": ["fast_hot_low"]}
CROSSING_CODE = 31


def sweep(corner, name, points, start):
    corner.run(name, "oscillator tuning", oscillator_body(corner, name, points, start, STOP), minutes=30)
    return {(code, vctrl): read_frequency(corner, name, code, vctrl) for code, vctrl in points}


def high_edge(corner):
    """Gain of CROSSING_CODE between SEARCH_HIGH and LOCK_HIGH, started from its own calibration."""
    full = calibrate(corner, f"calibration{CROSSING_CODE}_", CROSSING_CODE)
    points = [(CROSSING_CODE, SEARCH_HIGH), (CROSSING_CODE, LOCK_HIGH)]
    found = sweep(corner, "edge", points, Start(full, full))
    return measure.slope([SEARCH_HIGH, LOCK_HIGH], [found[point] for point in points])


def main():
    corner = Corner.from_environment()
    points = [(code, vctrl) for code in CODES for vctrl in VOLTS]
    groups = [points[index::DECKS] for index in range(DECKS)]
    found = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        start = running_start(corner, pool)
        for part in pool.map(lambda item: sweep(corner, f"tune{item[0]}", item[1], start), enumerate(groups)):
            found |= part
    low = np.array([found[code, LOCK_LOW] for code in CODES])
    high = np.array([found[code, LOCK_HIGH] for code in CODES])
    lowest, highest = int(np.argmin(np.minimum(low, high))), int(np.argmax(np.maximum(low, high)))
    inner = sweep(corner, "inner", [(code, vctrl) for code in (lowest, highest) for vctrl in INNER], start)

    kvco_low = [measure.slope([LOCK_LOW, SEARCH_LOW], [found[code, LOCK_LOW], found[code, SEARCH_LOW]])
                for code in CODES]
    kvco_high = [measure.slope([SEARCH_HIGH, LOCK_HIGH], [found[code, SEARCH_HIGH], found[code, LOCK_HIGH]])
                 for code in CODES]
    table = corner.folder / "tuning.csv"
    with table.open("w") as out:
        out.write("code," + ",".join(f"f_{vctrl:.2f}_ghz" for vctrl in VOLTS) + "\n")
        for code in CODES:
            out.write(f"{code}," + ",".join(f"{found[code, vctrl] / 1e9:.5f}" for vctrl in VOLTS) + "\n")

    # FIGURES (schematic, oscillator bench)
    print(f"fmin_ghz = {np.min(np.minimum(low, high)) / 1e9:.4f}")
    print(f"fmax_ghz = {np.max(np.maximum(low, high)) / 1e9:.4f}")
    print(f"overlap_pct = {measure.band_overlap_pct(low, high):.1f}")
    print(f"kvco_low_mhz_v = {measure.worst(kvco_low, 'min') / 1e6:.1f}")
    print(f"kvco_high_mhz_v = {measure.worst(kvco_high, 'min') / 1e6:.1f}")
    print(f"kvco_high_code = {measure.worst_index(kvco_high, 'min')}")
    print(f"step_mhz = {np.max(np.abs(np.diff(np.sort(0.5 * (low + high))))) / 1e6:.1f}")
    print(f"fmin_inner_ghz = {min(inner.values()) / 1e9:.4f}")
    print(f"fmax_inner_ghz = {max(inner.values()) / 1e9:.4f}")

    # CROSSING CASES
    for crossing in corner.cases(CROSSINGS):
        print(f"kvco_high_mhz_v_{crossing} = {high_edge(corner.crossing(crossing)) / 1e6:.1f}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
