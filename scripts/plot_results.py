#!/usr/bin/env python3
"""The datasheet's curves from a signoff run's folders (build/signoff/trisca/spec after make signoff).

    plot_results.py SPEC_FOLDER PLOT_FOLDER

Writes model_spectrum.png (the model's tone record at ss_cold), dc_gain.png (the model bench's gain
sweep at every corner) and loop.png (the hold-phase loop gain at tt and ff_hot).
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import model  # noqa: E402
import trisca  # noqa: E402

SPECTRUM_CORNER = "ss_cold"
LOOP_CORNERS = ("tt", "ff_hot")


def spectrum(spec, image):
    record = np.loadtxt(spec / "model" / SPECTRUM_CORNER / "tone.txt")
    magnitude = np.abs(np.fft.rfft(record - np.mean(record)))
    level = 20 * np.log10(np.maximum(magnitude, 1e-20) / magnitude[trisca.TONE_CYCLES])
    frequency = np.arange(len(magnitude)) * trisca.SAMPLE_RATE / len(record) / 1e6
    figure, axes = plt.subplots(figsize=(7, 3.2))
    axes.plot(frequency[1:], level[1:], linewidth=0.8)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.grid(alpha=0.3)
    axes.set_title(f"model, 0.5 Vpp at 1.006 MHz, {SPECTRUM_CORNER}: SFDR {trisca.sfdr_db(record):.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(image, dpi=90)


def supply(folder):
    """The corner's vdd, from the header that signoff wrote into a run folder."""
    for line in (folder / "header.spice").read_text().splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise SystemExit(f"{folder}: no vdd in header.spice")


def dc_gain(spec, image):
    figure, axes = plt.subplots(figsize=(7, 3.5))
    for folder in sorted((spec / "model").iterdir()):
        levels, gains = model.read_gain((folder / "gain.log").read_text(), supply(folder) / 2)
        axes.plot(levels, 20 * np.log10(gains), marker=".", linewidth=0.8, label=folder.name)
    axes.axhline(60, color="black", linewidth=0.7, linestyle="--")
    axes.set_xlabel("output level (V)")
    axes.set_ylabel("open-loop dc gain (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    axes.set_title("OTA core extracted, every corner (model bench gain sweep)", fontsize=9)
    figure.tight_layout()
    figure.savefig(image, dpi=90)


def loop(spec, image):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for corner in LOOP_CORNERS:
        table = measure.read_table(spec / "loop" / corner / "loop_hold.txt")
        frequency = measure.column(table, "frequency")
        gain = measure.loop_gain(table)
        margin, crossover = measure.phase_margin(frequency, gain)
        phase = np.degrees(np.unwrap(np.angle(gain)))
        phase -= 360 * np.round(phase[0] / 360)
        label = f"{corner}: {crossover / 1e6:.0f} MHz, {margin:.1f} deg"
        top.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=0.9, label=label)
        bottom.semilogx(frequency, phase, linewidth=0.9)
    top.set_ylabel("loop gain (dB)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(alpha=0.3)
    top.set_title("hold-phase loop, OTA core extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(image, dpi=90)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_results.py SPEC_FOLDER PLOT_FOLDER", file=sys.stderr)
        return 2
    spec, plots = Path(argv[1]), Path(argv[2])
    spectrum(spec, plots / "model_spectrum.png")
    dc_gain(spec, plots / "dc_gain.png")
    loop(spec, plots / "loop.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
