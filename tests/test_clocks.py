import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
RAMP = 0.5
NS = 1e-9
RISES = (10.0, 110.0, 210.0)
FALLS = (60.0, 160.0, 260.0)


def ramp_wave(grid, intervals):
    """On-level waveform that is on over each (start, end) interval, in ns."""
    points = [(-1000.0, 0.0)]
    for up, down in sorted(intervals):
        points += [(up, 0.0), (up + RAMP, VDD), (down, VDD), (down + RAMP, 0.0)]
    points.append((1000.0, 0.0))
    times, levels = zip(*points)
    return np.interp(grid, times, levels)


def write_bench(folder, fall_gaps, rise_gaps, leads, hold_on=True, glitch=None, lags=(0.0, 0.0, 0.0)):
    """Writes clkgen_phases.dat and clkgen_supply.dat as ngspice wrdata does.

    Each list holds one value per period. At a rising clock p2b and then p2 go
    off, and p1eb, p1e, p1b and p1 start on after the gap. At a falling clock
    p1e and then p1eb reach 10%, p1b and then p1 leave 90% after the lead, and
    p2b and then p2 start on after the gap. A glitch on p1 or p2b, to 20% of
    vdd, ends 0.25 ns after its family went off in the last period. The bench clock falls lags
    earlier than p1e, so that p1e and p1eb are fully off 0.3 ns plus the lag after its mid-rail.
    """
    intervals = {name: [] for name in ("p1", "p1b", "p1e", "p1eb", "p2", "p2b")}
    hold_starts = {"p2b": -10.0, "p2": -10.0}
    for k, (rise, fall) in enumerate(zip(RISES, FALLS)):
        for name, delay in (("p2b", 0.0), ("p2", 0.2)):
            intervals[name].append((hold_starts[name], rise + delay))
        hold_off = rise + 0.2 + RAMP - 0.05
        sample_on = hold_off + rise_gaps[k] - 0.05
        early_off = fall + 0.1 + RAMP - 0.05
        late_start = early_off + leads[k] - 0.05
        sample_off = late_start + 0.1 + RAMP - 0.05
        intervals["p1eb"].append((sample_on, fall + 0.1))
        intervals["p1e"].append((sample_on + 0.1, fall))
        intervals["p1b"].append((sample_on + 1.0, late_start))
        intervals["p1"].append((sample_on + 1.1, late_start + 0.1))
        hold_on_time = sample_off + fall_gaps[k] - 0.05 if hold_on else 500.0
        hold_starts = {"p2b": hold_on_time, "p2": hold_on_time + 0.2}
    glitch_start = {"p1": sample_off, "p2b": hold_off}.get(glitch, 0.0) + 0.1
    for name in ("p2b", "p2"):
        intervals[name].append((hold_starts[name], 600.0))

    breaks = [glitch_start + offset for offset in (0.0, 0.1, 0.2)]
    breaks += [time + offset for spans in intervals.values() for span in spans for time in span
              for offset in (0.0, RAMP)]
    grid = np.unique(np.clip(np.concatenate((breaks, np.arange(0.0, 300.25, 0.25))), 0.0, 300.0))
    columns = []
    for name in ("p1", "p1b", "p1e", "p1eb", "p2", "p2b"):
        on = ramp_wave(grid, intervals[name])
        if name == glitch:
            on += np.interp(grid, [glitch_start, glitch_start + 0.1, glitch_start + 0.2], [0.0, 0.2 * VDD, 0.0])
        columns += [grid * NS, VDD - on if name.endswith("b") else on]
    np.savetxt(folder / "clkgen_phases.dat", np.column_stack(columns), fmt="% .10e")

    # 5 uA standing, 1 pC in every half period, 10 pC in the first period
    current = np.full(grid.shape, 5e-6)
    pulses = [(rise + 20.0, 1e-3) for rise in RISES] + [(fall + 20.0, 1e-3) for fall in FALLS] + [(30.0, 1e-2)]
    for start, height in pulses:
        current += np.interp(grid, [start, start + 0.05, start + 1.0, start + 1.05], [0, height, height, 0])
    clock = ramp_wave(grid, [(rise, fall - lag) for rise, fall, lag in zip(RISES, FALLS, lags)])
    supply = np.column_stack((grid * NS, -current, grid * NS, np.full(grid.shape, VDD), grid * NS, clock))
    np.savetxt(folder / "clkgen_supply.dat", supply, fmt="% .10e")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "benches/clocks.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_known_figures(tmp_path):
    write_bench(tmp_path, fall_gaps=(0.05, 1.3, 0.7), rise_gaps=(0.01, 0.9, 1.1), leads=(0.05, 0.4, 0.6))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["gap_ns"] == pytest.approx(0.7, abs=1e-3)
    assert figures["lead_ns"] == pytest.approx(0.4, abs=1e-3)
    # two 1 pC pulses over the period from the p1e edge at 110.9+0.9 ns to the one at 210.9+1.1 ns
    assert figures["idd_ua"] == pytest.approx(5.0 + 2e-12 / 100.2e-9 * 1e6, abs=0.01)


@pytest.mark.parametrize("fall_gaps, rise_gaps, leads, gap, lead", [
    ((2.0, 0.7, 1.3), (2.0, 2.0, 2.0), (1.0, 0.3, 0.5), 0.7, 0.3),
    ((2.0, 1.3, 0.7), (2.0, 2.0, 2.0), (1.0, 0.5, 0.3), 0.7, 0.3),
    ((2.0, 2.0, 2.0), (2.0, 0.45, 0.9), (1.0, 1.0, 1.0), 0.45, 1.0),
    ((2.0, 2.0, 2.0), (2.0, 0.9, 0.45), (1.0, 1.0, 1.0), 0.45, 1.0),
])
def test_worst_in_either_order(tmp_path, fall_gaps, rise_gaps, leads, gap, lead):
    write_bench(tmp_path, fall_gaps, rise_gaps, leads)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["gap_ns"] == pytest.approx(gap, abs=1e-3)
    assert figures["lead_ns"] == pytest.approx(lead, abs=1e-3)


@pytest.mark.parametrize("glitch, gap", [("p1", 0.75), ("p2b", 0.95)])
def test_gap_counts_from_glitch(tmp_path, glitch, gap):
    write_bench(tmp_path, fall_gaps=(2.0, 2.0, 1.0), rise_gaps=(2.0, 2.0, 1.2), leads=(0.5, 0.5, 0.5), glitch=glitch)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["gap_ns"] == pytest.approx(gap, abs=1e-3)


def test_overlap_reads_negative(tmp_path):
    write_bench(tmp_path, fall_gaps=(1.0, 1.0, -0.3), rise_gaps=(1.0, 1.0, 1.0), leads=(0.5, 0.5, 0.5))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["gap_ns"] == pytest.approx(-0.3, abs=1e-3)


def test_missing_file_fails(tmp_path):
    write_bench(tmp_path, fall_gaps=(1.0,) * 3, rise_gaps=(1.0,) * 3, leads=(0.5,) * 3)
    (tmp_path / "clkgen_supply.dat").unlink()
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_no_tables_fails(tmp_path):
    # the deck writes neither file when the phases are not in the hold state at the operating point
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_garbled_file_fails(tmp_path):
    write_bench(tmp_path, fall_gaps=(1.0,) * 3, rise_gaps=(1.0,) * 3, leads=(0.5,) * 3)
    (tmp_path / "clkgen_phases.dat").write_text((ROOT / "tests/cases/clocks_garbled.dat").read_text())
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("lags", [(0.1, 1.0, 0.5), (0.1, 0.5, 1.0)])
def test_release_is_the_latest_after_the_first_period(tmp_path, lags):
    write_bench(tmp_path, fall_gaps=(1.0,) * 3, rise_gaps=(1.0,) * 3, leads=(0.5,) * 3, lags=lags)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["release_ns"] == pytest.approx(1.3, abs=1e-3)


def test_hold_phase_never_on_fails(tmp_path):
    write_bench(tmp_path, fall_gaps=(1.0,) * 3, rise_gaps=(1.0,) * 3, leads=(0.5,) * 3, hold_on=False)
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}
