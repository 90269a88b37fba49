#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

SETTLE_DELAY = 40e-9
SETTLE_BAND = 0.4e-3
LONG_HOLD = 500e-9
SETTLED_HOLD = 200e-9
DROOP_FIT = 400e-9
SAMPLE_LEAD = 1e-9
VALID_BAND = 1e-3
VALID_GAIN_TOLERANCE = 0.005


class MeasureError(Exception):
    pass


# tables

def read_table(path):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: rows[:, column] for column, name in enumerate(names)}


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise MeasureError(f"no column {name}")


# waveform primitives

def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, linearly interpolated."""
    level = np.broadcast_to(level, value.shape)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index] - level[index], value[index + 1] - level[index + 1]
    return time[index] + (time[index + 1] - time[index]) * v0 / (v0 - v1)


def value_at(time, value, when):
    if np.any(np.asarray(when) < time[0]) or np.any(np.asarray(when) > time[-1]):
        raise MeasureError("a sample time lies outside the run")
    return np.interp(when, time, value)


def windows(time, phase, supply):
    """(start, end) pairs of the intervals in which phase lies above half the supply."""
    starts = crossings(time, phase, supply / 2, rising=True)
    ends = crossings(time, phase, supply / 2, rising=False)
    pairs = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            pairs.append((start, later[0]))
    return pairs


# stage

def hold_phases(table):
    """Hold windows with the input level that each one holds.

    A window runs from p2's rise to the adc's sample, which is taken when clk rises, or to
    p2's fall where that comes first. p2 falls a gate delay after clk rises, and the adc's
    track switch, opening at clk's rise, kicks out before then.
    """
    time = column(table, "time")
    supply = column(table, "vsup")
    clock = column(table, "vclk")
    holds = windows(time, column(table, "vp2"), supply)
    sampled = crossings(time, clock, supply / 2, rising=False)
    rises = crossings(time, clock, supply / 2, rising=True)
    phases = []
    for start, end in holds:
        before = sampled[sampled < start]
        if not len(before):
            continue
        after = rises[rises > start]
        if len(after):
            end = min(end, float(after[0]))
        level = float(value_at(time, column(table, "vin"), before[-1] - SAMPLE_LEAD))
        phases.append({"start": start, "end": end, "level": level})
    if not phases:
        raise MeasureError("no hold phase found")
    return phases


def final_values(phases, time, output):
    """Output at the end of each long hold, by input level."""
    finals = []
    for phase in phases:
        if phase["end"] - phase["start"] > LONG_HOLD:
            finals.append((phase["level"], float(value_at(time, output, phase["end"] - SAMPLE_LEAD))))
    if len(finals) < 2:
        raise MeasureError(f"{len(finals)} long holds, two needed")
    return finals


def droop_lines(phases, time, output, span=DROOP_FIT):
    """Straight line through the last span of each long hold, by input level.

    Each entry is (level, value, slope): the line's value at the start of the hold and its
    slope in V/s. Leakage makes a long hold drift after it has settled; the line is the
    settled value that the drift has left, taken back to any time in the hold.
    """
    lines = []
    for phase in phases:
        if phase["end"] - phase["start"] > LONG_HOLD:
            last = phase["end"] - SAMPLE_LEAD
            inside = (time >= last - span) & (time <= last)
            if np.count_nonzero(inside) < 10:
                raise MeasureError(f"fewer than ten points in the last {span * 1e9:.0f} ns of a long hold")
            slope, value = np.polyfit(time[inside] - phase["start"], output[inside], 1)
            lines.append((phase["level"], float(value), float(slope)))
    return lines


def line_for(lines, level, delay, tolerance=0.01):
    """Value of the drift line of the long hold at level, delay (a number or an array) into a hold."""
    matches = [value + slope * np.asarray(delay) for held, value, slope in lines if abs(held - level) < tolerance]
    if not matches:
        raise MeasureError(f"no long hold at input level {level:.4f} V")
    return matches[-1]


def worst_drift(lines):
    """The drift slope (V/s) of largest size over the long holds, with its sign."""
    if not lines:
        raise MeasureError("no long hold to take a drift from")
    return max((slope for _, _, slope in lines), key=abs)


def final_for(finals, level, tolerance=0.01):
    matches = [value for held, value in finals if abs(held - level) < tolerance]
    if not matches:
        raise MeasureError(f"no long hold at input level {level:.4f} V")
    return matches[-1]


def fast_holds(phases):
    """Hold phases at the full clock rate, less the first."""
    fast = [phase for phase in phases if phase["end"] - phase["start"] <= LONG_HOLD]
    if len(fast) < 3:
        raise MeasureError(f"{len(fast)} holds at the clock rate, three needed")
    return fast[1:]


def settle_error(time, output, holds, finals, lines=(), delay=SETTLE_DELAY):
    """Worst distance from the final value, delay after each hold starts.

    The final value is the output at the end of the 1 us hold of the same level. Where
    lines are given, the distance from the drift line of that hold at the same delay is
    taken too, and the larger counts, so that a drift towards the side from which the
    output settles cannot hide part of the error.
    """
    worst = 0.0
    for phase in holds:
        if phase["start"] + delay > phase["end"]:
            raise MeasureError("hold phase shorter than the settling delay")
        held = value_at(time, output, phase["start"] + delay)
        error = abs(held - final_for(finals, phase["level"]))
        if lines:
            error = max(error, abs(held - line_for(lines, phase["level"], delay)))
        worst = max(worst, float(error))
    return worst


def settle_time(time, output, holds, finals, band=SETTLE_BAND, lines=()):
    """Worst time into a hold phase after which the output stays within band of its final value.

    With lines, the reference is the drift line of the long hold of the same level instead
    of the value at its end.
    """
    worst = 0.0
    for phase in holds:
        inside = (time >= phase["start"]) & (time <= phase["end"] - SAMPLE_LEAD)
        times = time[inside]
        if lines:
            reference = line_for(lines, phase["level"], times - phase["start"])
        else:
            reference = final_for(finals, phase["level"])
        error = np.abs(output[inside] - reference)
        if len(times) < 2 or error[-1] > band:
            raise MeasureError(f"output not within band at the end of the hold at {phase['start'] * 1e9:.1f} ns")
        outside = np.nonzero(error > band)[0]
        if not len(outside):
            settled = phase["start"]
        else:
            last = outside[-1]
            e0, e1 = error[last] - band, error[last + 1] - band
            settled = times[last] + (times[last + 1] - times[last]) * e0 / (e0 - e1)
        worst = max(worst, settled - phase["start"])
    return worst


def settle_times_by_direction(time, output, holds, finals, band=SETTLE_BAND):
    """Worst settling time over the holds whose output rises, and over those whose output falls.

    A hold rises when its final value lies above the output at the start of the hold.
    A direction with no hold is left out.
    """
    worst = {}
    for phase in holds:
        start = float(value_at(time, output, phase["start"]))
        direction = "rise" if final_for(finals, phase["level"]) > start else "fall"
        settled = settle_time(time, output, [phase], finals, band)
        worst[direction] = max(worst.get(direction, 0.0), settled)
    return worst


def stage_offset(phases, time, output, reference, shortest=LONG_HOLD):
    """Input-referred offset of the stage: the end of each hold longer than shortest against
    2 in - vcm, halved.

    reference is the vcm port's voltage over time. The value of largest size is kept, with its sign.
    """
    offsets = []
    for phase in phases:
        if phase["end"] - phase["start"] > shortest:
            end = phase["end"] - SAMPLE_LEAD
            held = float(value_at(time, output, end))
            ideal = 2 * phase["level"] - float(value_at(time, reference, end))
            offsets.append((held - ideal) / 2)
    if len(offsets) < 2:
        raise MeasureError(f"{len(offsets)} long holds, two needed")
    return max(offsets, key=abs)


def gain_error(time, output, holds):
    """Worst deviation of the hold-output step from twice the input step, in percent."""
    ends = [float(value_at(time, output, phase["end"] - SAMPLE_LEAD)) for phase in holds]
    worst = 0.0
    for index in range(len(holds) - 1):
        step_in = holds[index]["level"] - holds[index + 1]["level"]
        if abs(step_in) < 1e-3:
            raise MeasureError("two successive holds at the same input level")
        gain = (ends[index] - ends[index + 1]) / step_in
        worst = max(worst, abs(gain / 2 - 1) * 100)
    return worst


def mean_supply_current(time, current, clock, supply, start_after=1):
    """Mean of the drawn current over whole clock periods at the full rate, after the first."""
    rising = crossings(time, clock, supply / 2, rising=True)
    period = np.median(np.diff(rising))
    run = [rising[0]]
    for edge in rising[1:]:
        if edge - run[-1] > 1.5 * period:
            break
        run.append(edge)
    if len(run) < start_after + 2:
        raise MeasureError("fewer than two whole clock periods")
    start, end = run[start_after], run[-1]
    inside = (time >= start) & (time <= end)
    grid = np.concatenate(([start], time[inside], [end]))
    drawn = np.interp(grid, time, current)
    return float(np.sum((drawn[1:] + drawn[:-1]) * np.diff(grid)) / 2 / (end - start))


def stage_figures(table):
    time, output = column(table, "time"), column(table, "vout")
    phases = hold_phases(table)
    finals = final_values(phases, time, output)
    lines = droop_lines(phases, time, output)
    holds = fast_holds(phases)
    figures = {
        "settle_err_mv": settle_error(time, output, holds, finals, lines) * 1e3,
        "gain_err_pct": gain_error(time, output, holds),
        "idd_ma": mean_supply_current(time, column(table, "idd"), column(table, "vclk"),
                                      column(table, "vsup")) * 1e3,
        "drift_mv_us": worst_drift(lines) * 1e-3,
    }
    if "vcm" in {name.lower() for name in table}:
        figures["offset_mv"] = stage_offset(phases, time, output, column(table, "vcm")) * 1e3
    # a hold that never settles leaves settle_ns unprinted, so its row fails alone
    try:
        by_direction = settle_times_by_direction(time, output, holds, finals)
        figures["settle_ns"] = max(by_direction.values()) * 1e9
        for direction, settled in by_direction.items():
            figures[f"settle_{direction}_ns"] = settled * 1e9
    except MeasureError as error:
        print(f"stage: no settle_ns: {error}", file=sys.stderr)
    # the same against the drift line, for the record; no row reads it
    try:
        figures["settle_line_ns"] = settle_time(time, output, holds, finals, lines=lines) * 1e9
    except MeasureError as error:
        print(f"stage: no settle_line_ns: {error}", file=sys.stderr)
    return figures


def offset_figures(table):
    """The stage's offset from a bench whose every hold settles (offset bench of the stage)."""
    time, output = column(table, "time"), column(table, "vout")
    phases = hold_phases(table)
    return {"offset_mv": stage_offset(phases, time, output, column(table, "vcm"), SETTLED_HOLD) * 1e3}


# loop

def tian_loop_gain(v_return, v_forward, i_return, i_forward):
    """Loop gain from a voltage injection and a current injection at one break.

    v_return and v_forward are the voltages either side of the series source in the
    voltage run; i_return and i_forward the currents into and out of the junction in the
    current run (the forward side feeds the amplifier input).
    """
    tv = -v_return / v_forward
    # (tv ti - 1) / (tv + ti + 2) with ti = -i_return / i_forward, kept finite where no
    # current enters the forward side
    return (-tv * i_return - i_forward) / (tv * i_forward - i_return + 2 * i_forward)


def phase_margin(frequency, gain):
    """Phase margin and crossover frequency of a loop gain that falls through unity once."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency, not above unity")
    falling = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if not len(falling):
        raise MeasureError("loop gain never falls through unity")
    index = falling[0]
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    m0, m1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
    share = m0 / (m0 - m1)
    crossover = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
    angle = phase[index] + share * (phase[index + 1] - phase[index])
    return 180 + math.degrees(angle), crossover


def loop_gain(table):
    """Loop gain at each frequency of a loop bench table."""
    def complex_column(name):
        return column(table, name + "_re") + 1j * column(table, name + "_im")

    vx, vy = complex_column("vx_v"), complex_column("vinn_v")
    injected = complex_column("iinj_i")
    through = complex_column("ivinj_i")
    # current run: i(vinj) runs from inn into x, so the forward current is its negative
    i_forward = -through
    i_return = -injected - through
    return tian_loop_gain(vx, vy, i_return, i_forward)


def loop_from_table(table):
    return phase_margin(column(table, "frequency"), loop_gain(table))


def loop_figures(folder):
    hold_margin, hold_crossover = loop_from_table(read_table(folder / "loop_hold.txt"))
    sample_margin, sample_crossover = loop_from_table(read_table(folder / "loop_sample.txt"))
    return {
        "pm_deg": hold_margin,
        "crossover_mhz": hold_crossover / 1e6,
        "pm_sample_deg": sample_margin,
        "crossover_sample_mhz": sample_crossover / 1e6,
    }


# startup

def valid_time(table, band=VALID_BAND):
    """Time after the supply settles until every later hold sample stays within band."""
    time, output = column(table, "time"), column(table, "vout")
    supply = column(table, "vsup")
    ready = time[np.nonzero(supply >= supply.max() - 1e-3)[0][0]]
    samples = [(phase["end"] - SAMPLE_LEAD, phase["level"],
                float(value_at(time, output, phase["end"] - SAMPLE_LEAD)))
               for phase in hold_phases(table) if phase["end"] - SAMPLE_LEAD > ready]
    levels = sorted({round(level, 2) for _, level, _ in samples})
    if len(levels) != 2:
        raise MeasureError(f"{len(levels)} input levels after the supply settles, two expected")
    late = {level: [(held, value) for _, held, value in samples if round(held, 2) == level]
            for level in levels}
    for level in levels:
        if len(late[level]) < 4:
            raise MeasureError(f"{len(late[level])} hold samples at {level} V after the supply settles")
    settled = {level: late[level][-1][1] for level in levels}
    step_in = late[levels[1]][-1][0] - late[levels[0]][-1][0]
    step_out = settled[levels[1]] - settled[levels[0]]
    if abs(step_out / (2 * step_in) - 1) > VALID_GAIN_TOLERANCE:
        raise MeasureError(f"late hold outputs differ by {step_out * 1e3:.2f} mV, "
                           f"not twice the input step of {step_in * 1e3:.2f} mV")
    outside = [index for index, (_, held, value) in enumerate(samples)
               if abs(value - settled[round(held, 2)]) > band]
    first_good = samples[outside[-1] + 1][0] if outside else samples[0][0]
    return first_good - ready


def startup_figures(table):
    return {"valid_us": valid_time(table) * 1e6}


# command

def main(arguments):
    if not arguments or arguments[0] not in ("stage", "stage_offset", "loop", "startup"):
        print("usage: measure.py stage|stage_offset|loop|startup [FOLDER]", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", "."))

    def figures():
        if bench == "stage":
            return stage_figures(read_table(folder / "stage.txt"))
        if bench == "stage_offset":
            return offset_figures(read_table(folder / "stage_offset.txt"))
        if bench == "loop":
            return loop_figures(folder)
        return startup_figures(read_table(folder / "startup.txt"))

    return report(bench, figures)


def report(bench, compute):
    """Prints the figures that compute returns as name = value, or its error; the exit status."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
