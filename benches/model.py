import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacos import coldstart, fits, jitter, measure, model  # noqa: E402
from lacos.spice import Corner, SimulationError  # noqa: E402
from lacos.stimuli import RATIO  # noqa: E402

RANGE_HZ = (15.5e9, 16.0e9)


def main():
    corner = Corner.from_environment()
    blocks = fits.fit_blocks(corner)
    searched = {}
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
            jitter.report(corner, loop, vlock, tuning.code, blocks.reset_delay, output)
    coldstart.report(corner, blocks.up, blocks.down, blocks.vmid, blocks.reset_delay, blocks.resistance, blocks.c1,
                     blocks.c2, searched)
    print(f"cpu_s = {corner.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
