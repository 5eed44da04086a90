import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import coldstart, fits, jitter, measure, model  # noqa: E402
from lacos.spice import Corner, SimulationError  # noqa: E402
from lacos.stimuli import RATIO  # noqa: E402

RANGE_HZ = (15.5e9, 16.0e9)


class LineWriter:
    """Whole lines to the bench's output from the reports that run side by side."""

    def __init__(self, stream):
        self.stream, self.lock, self.pending = stream, threading.Lock(), threading.local()

    def write(self, text):
        buffered = getattr(self.pending, "text", "") + text
        *lines, self.pending.text = buffered.split("\n")
        if lines:
            with self.lock:
                self.stream.write("".join(line + "\n" for line in lines))
                self.stream.flush()
        return len(text)

    def flush(self):
        self.stream.flush()


def main():
    corner = Corner.from_environment()
    blocks = fits.fit_blocks(corner)
    searched = {}
    noise = None
    for output in RANGE_HZ:
        reference = output / RATIO
        tuning = fits.tune(corner, blocks.vmid, reference, searched)
        loop = blocks.loop(tuning.frequency, reference)
        vlock = loop.lock_voltage(0.0, 1.2)
        fc, margin = model.crossover(loop)

        # FIGURES (model, fitted at this corner)
        print(f"# {output / 1e9:.1f} GHz: code {tuning.code}, lock at {vlock:.3f} V, "
              f"Kvco {loop.gain(vlock) / 1e6:.0f} MHz/V, Icp {blocks.up(vlock) * 1e6:.1f} uA, fc {fc / 1e6:.3f} MHz")
        print(f"bandwidth_mhz = {model.bandwidth(loop) / 1e6:.3f}")
        print(f"phase_margin_deg = {margin:.2f}")
        if corner.name == "slow" and output == RANGE_HZ[-1]:
            noise = (loop, vlock, tuning.code, blocks.reset_delay, output)

    # The jitter estimate and the cold starts share no runs, so they go side by side.
    sys.stdout = LineWriter(sys.stdout)
    with ThreadPoolExecutor(2) as pool:
        estimate = pool.submit(jitter.report, corner, *noise) if noise else None
        coldstart.report(corner, blocks.up, blocks.down, blocks.vmid, blocks.reset_delay, blocks.resistance,
                         blocks.c1, blocks.c2, searched)
        if estimate:
            estimate.result()
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
