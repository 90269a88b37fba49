#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, crossings

PHASES = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b")
ACTIVE_LOW = {"p1b", "p1eb", "p2b"}
SAMPLE = ("p1", "p1b", "p1e", "p1eb")
HOLD = ("p2", "p2b")
EARLY = ("p1e", "p1eb")
LATE = ("p1", "p1b")
PHASE_FILE = "clkgen_phases.dat"
SUPPLY_FILE = "clkgen_supply.dat"


def read_wrdata(path, count):
    """Returns the common time axis and count value columns of a wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 2 * count or table.shape[0] < 3:
        raise MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, "
                           f"expected {count} time and value pairs")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")
    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, None]):
        raise MeasureError(f"{path}: vectors on different time axes")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [table[:, 2 * k + 1] for k in range(count)]


def first(times, low, high):
    inside = times[(times >= low) & (times <= high)]
    if inside.size == 0:
        raise MeasureError(f"no edge between {low * 1e9:.2f} and {high * 1e9:.2f} ns")
    return inside[0]


def last(times, low, high):
    inside = times[(times >= low) & (times <= high)]
    if inside.size == 0:
        raise MeasureError(f"no edge between {low * 1e9:.2f} and {high * 1e9:.2f} ns")
    return inside[-1]


def measure(time, phases, current, vdd, clock):
    """Returns (gap, lead, release, idd) in seconds and amperes from the phase waveforms.

    Active-low phases are flipped so that every waveform rises when its gate
    turns on. A family is then fully off when its highest waveform is below 10%
    of vdd, and a gate starts to turn off when it leaves 90%. release is the longest time from
    the bench clock's fall (at mid-rail) to p1e and p1eb fully off, the earliest that a load on out
    may start to track.
    """
    on = {name: vdd - phases[name] if name in ACTIVE_LOW else phases[name] for name in PHASES}
    sample = np.max([on[name] for name in SAMPLE], axis=0)
    hold = np.max([on[name] for name in HOLD], axis=0)
    early = np.max([on[name] for name in EARLY], axis=0)
    late = np.min([on[name] for name in LATE], axis=0)
    low, high = 0.1 * vdd, 0.9 * vdd

    # clock edges from p1e at mid-rail
    sample_starts = crossings(time, on["p1e"], 0.5 * vdd, rising=True)
    sample_ends = crossings(time, on["p1e"], 0.5 * vdd, rising=False)
    if sample_starts.size < 2:
        raise MeasureError("fewer than two periods of p1e")
    period = float(np.median(np.diff(sample_starts)))
    window = period / 4
    begin, end = time[0] + period, time[-1] - window

    # falling clock, p1 family off then p2 on
    gaps, leads, releases = [], [], []
    clock_falls = crossings(time, clock, 0.5 * vdd, rising=False)
    for edge in sample_ends[(sample_ends >= begin) & (sample_ends <= end)]:
        span = (edge - window, edge + window)
        sample_off = last(crossings(time, sample, low, rising=False), *span)
        hold_on = first(crossings(time, hold, low, rising=True), *span)
        gaps.append(hold_on - sample_off)
        early_off = last(crossings(time, early, low, rising=False), *span)
        late_leaves = first(crossings(time, late, high, rising=False), *span)
        leads.append(late_leaves - early_off)
        releases.append(early_off - last(clock_falls, edge - window, edge))
    if not leads:
        raise MeasureError("no falling clock after the first period")

    # rising clock, p2 family off then p1 on
    rising_edges = sample_starts[(sample_starts >= begin) & (sample_starts <= end)]
    if rising_edges.size == 0:
        raise MeasureError("no rising clock after the first period")
    for edge in rising_edges:
        span = (edge - window, edge + window)
        hold_off = last(crossings(time, hold, low, rising=False), *span)
        sample_on = first(crossings(time, sample, low, rising=True), *span)
        gaps.append(sample_on - hold_off)

    # supply current over whole periods
    whole = sample_starts[sample_starts >= time[0] + period]
    if whole.size < 2:
        raise MeasureError("no whole period for the supply current")
    inside = (time >= whole[0]) & (time <= whole[-1])
    grid = np.concatenate(([whole[0]], time[inside], [whole[-1]]))
    drawn = -np.interp(grid, time, current)
    idd = np.trapezoid(drawn, grid) / (whole[-1] - whole[0])
    return min(gaps), min(leads), max(releases), idd


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, waves = read_wrdata(folder / PHASE_FILE, len(PHASES))
        supply_time, (current, supply, clock) = read_wrdata(folder / SUPPLY_FILE, 3)
        if supply_time.shape != time.shape or np.any(supply_time != time):
            raise MeasureError("phase and supply files on different time axes")
        vdd = float(np.median(supply))
        if not 0.5 < vdd < 2.0:
            raise MeasureError(f"supply of {vdd:.3f} V")
        gap, lead, release, idd = measure(time, dict(zip(PHASES, waves)), current, vdd, clock)
    except MeasureError as error:
        print(f"clocks.py: {error}", file=sys.stderr)
        return 1
    print(f"gap_ns = {gap * 1e9:.4f}")
    print(f"lead_ns = {lead * 1e9:.4f}")
    print(f"release_ns = {release * 1e9:.4f}")
    print(f"idd_ua = {idd * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
