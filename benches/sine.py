#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, column, crossings, read_table, report, value_at

SAMPLES = 64
CYCLES = 7
# out is read this long before clk rises, because the adc's switch starts to open at the rise and
# its charge kicks out; the adc's capacitor is read this long after
SAMPLE_LEAD = 1e-9
HELD_DELAY = 2e-9


def samples_at_rises(table, name, count=SAMPLES, delay=0.0):
    """name at the last count rising edges of the clock, delay after each."""
    time = column(table, "time")
    rises = crossings(time, column(table, "vclk"), column(table, "vsup") / 2, rising=True)
    rises = rises[rises + delay <= time[-1]]
    if len(rises) < count:
        raise MeasureError(f"{len(rises)} clock rises, {count} needed")
    return value_at(time, column(table, name), rises[-count:] + delay)


def harmonics(record, cycles=CYCLES):
    """SFDR and the second and third harmonics (dB) of a coherent record of cycles."""
    spectrum = np.abs(np.fft.rfft(record - np.mean(record)))
    if not 0 < 3 * cycles < len(spectrum):
        raise MeasureError(f"a record of {len(record)} samples cannot hold the third harmonic of {cycles} cycles")
    carrier = spectrum[cycles]
    if carrier <= 1e-9 * len(record):
        raise MeasureError("no carrier in the record")
    spurs = np.delete(spectrum[1:], cycles - 1)
    return {"sfdr_db": float(20 * np.log10(carrier / max(np.max(spurs), carrier * 1e-15))),
            "hd2_dbc": float(20 * np.log10(max(spectrum[2 * cycles], carrier * 1e-15) / carrier)),
            "hd3_dbc": float(20 * np.log10(max(spectrum[3 * cycles], carrier * 1e-15) / carrier))}


def sine_figures(table):
    figures = harmonics(samples_at_rises(table, "vout", delay=-SAMPLE_LEAD))
    held = harmonics(samples_at_rises(table, "vadc", delay=HELD_DELAY))
    figures.update({f"adc_{name}": value for name, value in held.items()})
    return figures


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    return report("sine", lambda: sine_figures(read_table(folder / "sine.txt")))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
