import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import measure, search  # noqa: E402
from lacos.oscillator import FIT_LEAST_EDGES, FIT_SETTLE, biased_body, read_frequency  # noqa: E402
from lacos.spice import Corner, SimulationError, values  # noqa: E402

COLD, HOT = -40.0, 125.0
TARGET_HZ = 15.75e9
PICK_VOLTS = 0.60
PROBE_CODES = (8, 24)
LOCKS = (0.50, 0.60, 0.70)  # inner window and its centre
CURVE = (0.40, 0.50, 0.60, 0.70, 0.75, 0.80)  # within 0.4 mV of a 50 mV grid; the relock from 0.70 V lands high
ROUNDS = 3
VBE_DRIFT = (-2.5e-3, -0.8e-3)  # V/K, unit emitter of the bias core
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


def run(corner, name, temp, points):
    """Oscillator frequencies at one temperature, and the bias core's Vbe there."""
    log = corner.run(name, f"oscillator at {temp:g} C on the bias block", biased_body(corner, name, points, temp),
                     minutes=20)
    used = {float(value) for value in TEMPERATURE.findall(log)}
    if used != {temp}:
        raise SimulationError(f"{name}: ran at {sorted(used)} C, not {temp:g} C")
    vbe = values(log).get(f"vbe_{name}")
    if vbe is None:
        raise SimulationError(f"{name}: no Vbe printed")
    return {point: read_frequency(corner, name, *point, settle=FIT_SETTLE, least=FIT_LEAST_EDGES) for point in points}, vbe


def curves(corner, code, pool, cold_known):
    """Tuning curves of one code at both temperatures. The cold points in cold_known (point: Hz) are not run
    again."""
    points = [(code, v) for v in CURVE]
    cold = pool.submit(run, corner, f"cold{code}", COLD, [point for point in points if point not in cold_known])
    hot = pool.submit(run, corner, f"hot{code}", HOT, points)
    (found, vbe_cold), result_hot = cold.result(), hot.result()
    return (found | cold_known, vbe_cold), result_hot


def pick(corner):
    """The code whose cold frequency at PICK_VOLTS is nearest the target, by a prediction from two codes and a
    check of its neighbours, and that frequency."""
    probe, _ = run(corner, "probe", COLD, [(code, PICK_VOLTS) for code in PROBE_CODES])
    picked = {code: probe[code, PICK_VOLTS] for code in PROBE_CODES}
    code = search.predicted_code(picked, TARGET_HZ)
    for index in range(ROUNDS):
        need = [other for other in (code - 1, code, code + 1) if 0 <= other <= 31 and other not in picked]
        if need:
            found, _ = run(corner, f"pick{index}", COLD, [(other, PICK_VOLTS) for other in need])
            picked |= {other: found[other, PICK_VOLTS] for other in need}
        nearest = search.nearest_code(picked, TARGET_HZ)
        if nearest == code:
            return code, picked[code]
        code = nearest
    raise measure.MeasureError(f"no code settled as nearest {TARGET_HZ / 1e9:.2f} GHz in {ROUNDS} rounds")


def main():
    corner = Corner.from_environment()

    # CODE NEAREST 15.75 GHZ AT 0.60 V, COLD
    code, picked = pick(corner)

    # The cold curve takes its 0.60 V point from the pick's run, whose deck gives that point the same lines and
    # the same start
    with ThreadPoolExecutor(2) as pool:
        (cold, vbe_cold), (hot, vbe_hot) = curves(corner, code, pool, {(code, PICK_VOLTS): picked})

    # TEMPERATURE CHECK
    drift = (vbe_hot - vbe_cold) / (HOT - COLD)
    if not VBE_DRIFT[0] <= drift <= VBE_DRIFT[1]:
        raise SimulationError(f"Vbe drifts {drift * 1e3:.2f} mV/K between the decks, so a temperature did not take")

    # WALK, FROZEN AT ONE END AND RELOCKED AT THE OTHER
    cold_curve = [cold[code, v] for v in CURVE]
    hot_curve = [hot[code, v] for v in CURVE]
    heated = measure.lock_walk(CURVE, cold_curve, hot_curve, LOCKS)
    cooled = measure.lock_walk(CURVE, hot_curve, cold_curve, LOCKS)

    # FIGURES (schematic, oscillator on the bias block)
    print(f"code = {code}")
    print(f"f_cold_ghz = {cold[code, PICK_VOLTS] / 1e9:.4f}")
    print(f"vbe_drift_mv_k = {drift * 1e3:.3f}")
    for label, found in (("cold", cold), ("hot", hot)):
        for half, (low, high) in (("low", LOCKS[:2]), ("high", LOCKS[1:])):
            gain = measure.slope([low, high], [found[code, low], found[code, high]])
            print(f"kvco_{label}_{half}_mhz_v = {gain / 1e6:.1f}")
    for label, walks in (("heated", heated), ("cooled", cooled)):
        for lock, walk in zip(LOCKS, walks):
            print(f"walk_{label}_{round(lock * 1000)}_mv = {walk * 1e3:+.1f}")
    print(f"walk_mv = {measure.worst([abs(walk) for walk in heated + cooled]) * 1e3:.1f}")
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"walk bench failed: {error}", file=sys.stderr)
        sys.exit(1)
