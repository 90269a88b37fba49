#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, column, crossings, read_table, report, value_at

CYCLES = 3
SAMPLES = 32
SAMPLE_LEAD = 1e-9
PERIOD_TOLERANCE = 0.01
LEAST_SUPPLY_TONE = 1e-3
SUPPLY_RESIDUAL = 0.01


def sample_times(time, clock, supply, count=SAMPLES):
    """The adc's sampling instants of the last count holds: just before each rising clock edge."""
    rising = crossings(time, clock, np.full_like(clock, np.mean(supply) / 2), rising=True)
    if len(rising) < count + 1:
        raise MeasureError(f"{len(rising)} rising clock edges, {count + 1} needed")
    edges = rising[-count:]
    spacing = np.diff(edges)
    period = float(np.median(spacing))
    if np.any(np.abs(spacing - period) > PERIOD_TOLERANCE * period):
        raise MeasureError("clock edges of the record are not evenly spaced")
    return edges - SAMPLE_LEAD, period


def tone(samples, cycles=CYCLES):
    """Amplitude and phase of a tone of whole cycles over the samples, and the rms of the rest."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    angle = 2 * np.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.ones(count), np.cos(angle), np.sin(angle)])
    weights, _, _, _ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ weights
    amplitude = math.hypot(weights[1], weights[2])
    phase = math.atan2(-weights[2], weights[1])
    return amplitude, phase, float(np.sqrt(np.mean(residual ** 2)))


def psrr_figures(table, cycles=CYCLES, count=SAMPLES):
    time = column(table, "time")
    supply = column(table, "vsup")
    when, _ = sample_times(time, column(table, "vclk"), supply, count)

    supply_tone, _, supply_residual = tone(value_at(time, supply, when), cycles)
    if supply_tone < LEAST_SUPPLY_TONE:
        raise MeasureError(f"supply tone of {supply_tone * 1e3:.3g} mV, at least "
                           f"{LEAST_SUPPLY_TONE * 1e3:g} mV needed")
    if supply_residual > SUPPLY_RESIDUAL * supply_tone:
        raise MeasureError(f"the supply is not a tone of {cycles} cycles in {count} samples")

    held_tone, _, _ = tone(value_at(time, column(table, "vout"), when), cycles)
    if held_tone <= 0:
        raise MeasureError("no tone in the hold samples")
    return {
        "psrr_db": 20 * math.log10(supply_tone / held_tone),
        "hold_tone_mv": held_tone * 1e3,
    }


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    return report("psrr", lambda: psrr_figures(read_table(folder / "psrr.txt")))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
