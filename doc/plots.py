import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lacos.noise import read_spectra  # noqa: E402
from lacos.stimuli import PERIOD  # noqa: E402


def tuning(source, target):
    with open(source) as handle:
        header = handle.readline().strip().split(",")
    data = np.loadtxt(source, delimiter=",", skiprows=1, ndmin=2)
    volts = [float(name.split("_")[1]) for name in header[1:]]
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for row in data:
        axes.plot(volts, row[1:], color="tab:blue", linewidth=0.8)
    axes.axhspan(15.5, 16.0, color="tab:green", alpha=0.15, label="15.5 to 16.0 GHz")
    axes.axvspan(0.42, 0.78, color="gray", alpha=0.12, label="search window")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Oscillator tuning, 32 codes (schematic)")
    axes.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def lock(source, target):
    data = np.loadtxt(source)
    time, error, vctrl, predicted = data[:, 0] * 1e6, data[:, 1] * 1e12, data[:, 2], data[:, 3] * 1e12
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.2), dpi=110)
    upper.plot(time, error, label="settling run", linewidth=1.0)
    upper.plot(time, predicted, "--", label="model", linewidth=1.0)
    upper.set_ylabel("phase error (ps)")
    upper.legend(fontsize=7)
    upper.set_title("Lock transient (settling run and model)")
    lower.plot(time, vctrl, color="tab:red", linewidth=1.0)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(target)


def phase_noise(source, target):
    spectra = read_spectra(source)
    frequency = spectra.pop("frequency_hz")
    total = spectra.pop("total")
    figure, axes = plt.subplots(figsize=(5.6, 4.0), dpi=90)
    styles = ["-", "--", ":", "-."]
    for index, (label, psd) in enumerate(sorted(spectra.items(), key=lambda item: -item[1].max())):
        axes.semilogx(frequency, 10 * np.log10(np.maximum(psd, 1e-30) / 2), styles[index // 10 % 4], linewidth=1.0,
                      label=label)
    axes.semilogx(frequency, 10 * np.log10(total / 2), color="black", linewidth=1.8, label="total")
    axes.set_ylim(10 * np.log10(total.max() / 2) - 60, 10 * np.log10(total.max() / 2) + 5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title("Phase noise by source, slow, 16.0 GHz (model estimate)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=3, loc="lower left")
    figure.tight_layout()
    figure.savefig(target)


def fullrun(source, target):
    data = np.loadtxt(source, ndmin=2)
    since = data[:, 0] * PERIOD * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.2), dpi=110)
    upper.plot(since, data[:, 2] * 1e12, label="all transistors", linewidth=1.0)
    upper.plot(since, data[:, 4] * 1e12, "--", label="settling run", linewidth=1.0)
    upper.set_ylabel("phase error (ps)")
    upper.legend(fontsize=7)
    upper.set_title("Full transistor run and settling run, tt (schematic blocks, extracted pump)", fontsize=8)
    lower.plot(since, data[:, 3], linewidth=1.0, label="all transistors")
    lower.plot(since, data[:, 5], "--", linewidth=1.0, label="settling run")
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time from the first counted reference edge (us)")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    {"tuning": tuning, "lock": lock, "phase_noise": phase_noise, "fullrun": fullrun}[sys.argv[1]](sys.argv[2], sys.argv[3])
