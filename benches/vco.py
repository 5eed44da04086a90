import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import measure  # noqa: E402
from lacos.oscillator import oscillator_body, read_frequency  # noqa: E402
from lacos.spice import Corner, SimulationError  # noqa: E402

CODES = range(32)
EDGES = (0.35, 0.42, 0.78, 0.85)  # lock window and band-search window edges
INNER = (0.50, 0.70)  # search window less tolerance and temperature walk
LOCK_LOW, LOCK_HIGH = 0.35, 0.85
WORKERS = 2


def sweep(corner, name, points):
    corner.run(name, "oscillator tuning", oscillator_body(corner, name, points), minutes=30)
    return {(code, vctrl): read_frequency(corner, name, code, vctrl) for code, vctrl in points}


def main():
    corner = Corner.from_environment()
    points = [(code, vctrl) for code in CODES for vctrl in EDGES]
    groups = [points[index::WORKERS] for index in range(WORKERS)]
    with ThreadPoolExecutor(WORKERS) as pool:
        found = {}
        for part in pool.map(lambda item: sweep(corner, f"tune{item[0]}", item[1]), enumerate(groups)):
            found |= part
    low = np.array([found[code, LOCK_LOW] for code in CODES])
    high = np.array([found[code, LOCK_HIGH] for code in CODES])
    lowest, highest = int(np.argmin(np.minimum(low, high))), int(np.argmax(np.maximum(low, high)))
    inner = sweep(corner, "inner", [(lowest, INNER[0]), (lowest, INNER[1]), (highest, INNER[0]), (highest, INNER[1])])

    kvco_low = [measure.slope([0.35, 0.42], [found[code, 0.35], found[code, 0.42]]) for code in CODES]
    kvco_high = [measure.slope([0.78, 0.85], [found[code, 0.78], found[code, 0.85]]) for code in CODES]
    table = corner.folder / "tuning.csv"
    with table.open("w") as out:
        out.write("code," + ",".join(f"f_{v:.2f}_ghz" for v in EDGES) + "\n")
        for code in CODES:
            out.write(f"{code}," + ",".join(f"{found[code, v] / 1e9:.5f}" for v in EDGES) + "\n")

    # FIGURES (schematic, oscillator bench)
    print(f"fmin_ghz = {np.min(np.minimum(low, high)) / 1e9:.4f}")
    print(f"fmax_ghz = {np.max(np.maximum(low, high)) / 1e9:.4f}")
    print(f"overlap_pct = {measure.band_overlap_pct(low, high):.1f}")
    print(f"kvco_low_mhz_v = {measure.worst(kvco_low, 'min') / 1e6:.1f}")
    print(f"kvco_high_mhz_v = {measure.worst(kvco_high, 'min') / 1e6:.1f}")
    print(f"step_mhz = {np.max(np.abs(np.diff(np.sort(0.5 * (low + high))))) / 1e6:.1f}")
    print(f"fmin_inner_ghz = {min(inner.values()) / 1e9:.4f}")
    print(f"fmax_inner_ghz = {max(inner.values()) / 1e9:.4f}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
