import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

VDD = 1.2
STEP = 0.1e-9


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def clock_schedule(fast=8, long_holds=2, period=100e-9, long=1000e-9):
    """Sampling windows (clock high) of the stage bench: fast periods, then long holds."""
    highs, start = [], 0.0
    for index in range(fast + long_holds):
        end = start + 70e-9 if index == 0 else start + 50e-9
        highs.append((start, end))
        start = end + (period - 50e-9 if index < fast else long)
    return highs, start + 10e-9


def stage_columns(tau=6e-9, gain=2.0, levels=(0.1, -0.1), fast=8, current=lambda t: 5e-4 + 0 * t,
                  taus=None, drifts=(0.0, 0.0)):
    """A stage whose hold output settles exponentially from vcmi to gain times the input.

    drifts are the slopes (V/s) at which the output of each level then drifts through
    the hold, as leakage makes it do.
    """
    highs, stop = clock_schedule(fast=fast)
    time = np.arange(0, stop, STEP)
    clock = np.zeros_like(time)
    phase2 = np.zeros_like(time)
    held = np.zeros_like(time)
    output = np.full_like(time, 0.65)
    for index, (start, end) in enumerate(highs):
        level = VDD / 2 + levels[index % 2]
        clock[(time >= start) & (time < end)] = VDD
        held[time >= start - 45e-9 if index else time >= 0] = level
        hold_start = end + 1e-9
        hold_end = highs[index + 1][0] - 0.5e-9 if index + 1 < len(highs) else stop - 5e-9
        inside = (time >= hold_start) & (time < hold_end)
        phase2[inside] = VDD
        final = VDD / 2 + gain * levels[index % 2]
        constant = taus[index] if taus else tau
        since = time[inside] - hold_start
        output[inside] = final + (0.65 - final) * np.exp(-since / constant) + drifts[index % 2] * since
    return {"time": time, "vout": output, "vin": held, "vclk": clock, "vsup": np.full_like(time, VDD),
            "vp2": phase2, "idd": current(time)}


# tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "stage.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "stage.txt"
    path.write_text("time vout\n0 0.6\n1e-9 nan\n2e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)
    path.write_text("time vout\n0 0.6\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_command_prints_nothing_on_bad_input(tmp_path, capsys):
    (tmp_path / "stage.txt").write_text("time vout\n0 1\n")
    assert measure.main(["stage", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# stage

def test_settle_error_uses_the_long_hold_final_value():
    # the largest step is 0.25 V (from 0.65 V to 0.4 V); the 10 MS/s hold ends 48 ns in,
    # still 0.06 mV short, while the true error at 40 ns is 0.42 mV
    tau = 40e-9 / math.log(0.25 / 0.42e-3)
    figures = measure.stage_figures(stage_columns(tau=tau, levels=(0.1, -0.1)))
    assert figures["settle_err_mv"] == pytest.approx(0.42, rel=0.02)
    expected = tau * math.log(0.25 / 0.4e-3) * 1e9
    assert figures["settle_ns"] == pytest.approx(expected, rel=0.01)


def test_settle_error_worst_in_either_order():
    slow, fast = 6.5e-9, 4e-9
    early = [fast] * 10
    early[1] = slow
    late = [fast] * 10
    late[7] = slow
    for taus in (early, late):
        figures = measure.stage_figures(stage_columns(taus=taus))
        assert figures["settle_err_mv"] == pytest.approx(250 * math.exp(-40 / 6.5), rel=0.02)


def test_drift_that_hides_the_tail_does_not_hide_the_error():
    # both levels drift back towards vcmi by 0.3 mV/us, the side from which they settle,
    # so the end of the 1 us hold alone would read about 0.42 - 0.29 mV
    tau = 40e-9 / math.log(0.25 / 0.42e-3)
    figures = measure.stage_figures(stage_columns(tau=tau, drifts=(-0.3e-3 / 1e-6, 0.3e-3 / 1e-6)))
    assert figures["settle_err_mv"] == pytest.approx(0.42, rel=0.03)


def test_drift_that_adds_to_the_tail_is_counted():
    # drift away from vcmi adds to the distance from the end of the 1 us hold
    tau = 40e-9 / math.log(0.25 / 0.1e-3)
    figures = measure.stage_figures(stage_columns(tau=tau, drifts=(0.3e-3 / 1e-6, -0.3e-3 / 1e-6)))
    assert figures["settle_err_mv"] == pytest.approx(0.1 + 0.3 * (0.999 - 0.040), rel=0.03)
    # against the drift line the settling time is the exponential's own
    assert figures["settle_line_ns"] == pytest.approx(tau * math.log(0.25 / 0.4e-3) * 1e9, rel=0.01)
    assert figures["settle_ns"] > figures["settle_line_ns"] + 1


@pytest.mark.parametrize("drifts", [(-0.3e3, 0.1e3), (0.1e3, -0.3e3)])
def test_worst_drift_keeps_its_sign_in_either_order(drifts):
    columns = stage_columns(drifts=drifts)
    figures = measure.stage_figures(columns)
    assert figures["drift_mv_us"] == pytest.approx(-0.3e-3 * 1e3, rel=0.02)


def test_worst_drift_needs_a_long_hold():
    with pytest.raises(measure.MeasureError):
        measure.worst_drift([])


def test_drift_line_needs_points_in_the_long_hold():
    columns = stage_columns()
    time = columns["time"]
    keep = (time < 1000e-9) | (np.arange(len(time)) % 5000 == 0)
    with pytest.raises(measure.MeasureError):
        measure.stage_figures({name: values[keep] for name, values in columns.items()})


def test_first_hold_is_not_judged():
    taus = [20e-9] + [4e-9] * 9
    figures = measure.stage_figures(stage_columns(taus=taus))
    assert figures["settle_err_mv"] < 0.02


def test_unsettled_hold_has_no_settling_time():
    figures = measure.stage_figures(stage_columns(tau=20e-9))
    assert "settle_ns" not in figures
    assert figures["settle_err_mv"] == pytest.approx(250 * math.exp(-2), rel=0.02)


def test_hold_ends_where_the_adc_samples():
    # p2 falls 2.5 ns after clk rises, and out jumps 10 mV as the adc's track switch opens
    columns = stage_columns(tau=2e-9)
    time = columns["time"]
    highs, _ = clock_schedule()
    for start, _ in highs[1:]:
        columns["vp2"][(time >= start - 1e-9) & (time < start + 2.5e-9)] = VDD
        columns["vout"][(time >= start) & (time < start + 2.5e-9)] += 10e-3
    figures = measure.stage_figures(columns)
    assert figures["settle_err_mv"] < 0.01
    assert figures["gain_err_pct"] < 0.01
    phases = measure.hold_phases(columns)
    assert phases[1]["end"] == pytest.approx(highs[2][0], abs=0.2e-9)


def test_settling_time_of_each_direction():
    # from 0.65 V the +0.1 V level rises by 0.15 V and the -0.1 V level falls by 0.25 V
    taus = [6e-9 if index % 2 else 3e-9 for index in range(10)]
    figures = measure.stage_figures(stage_columns(taus=taus))
    assert figures["settle_rise_ns"] == pytest.approx(3e-9 * math.log(0.15 / 0.4e-3) * 1e9, rel=0.01)
    assert figures["settle_fall_ns"] == pytest.approx(6e-9 * math.log(0.25 / 0.4e-3) * 1e9, rel=0.01)
    assert figures["settle_ns"] == figures["settle_fall_ns"]
    swapped = [6e-9 if index % 2 == 0 else 3e-9 for index in range(10)]
    figures = measure.stage_figures(stage_columns(taus=swapped))
    assert figures["settle_rise_ns"] == pytest.approx(6e-9 * math.log(0.15 / 0.4e-3) * 1e9, rel=0.01)
    assert figures["settle_fall_ns"] == pytest.approx(3e-9 * math.log(0.25 / 0.4e-3) * 1e9, rel=0.01)


def offset_columns(errors):
    """A settled stage whose long holds end errors (V, at the output) away from 2 in - vcm."""
    columns = stage_columns(tau=2e-9)
    time = columns["time"]
    holds = [(870e-9, 1869e-9), (1920e-9, 2930e-9)]
    for (start, end), error in zip(holds, errors):
        columns["vout"][(time > start) & (time < end)] += error
    columns["vcm"] = np.full_like(time, VDD / 2)
    return columns


def test_stage_offset_is_input_referred_with_its_sign():
    figures = measure.stage_figures(offset_columns((-4e-3, 1e-3)))
    assert figures["offset_mv"] == pytest.approx(-2.0, abs=0.01)
    figures = measure.stage_figures(offset_columns((1e-3, -4e-3)))
    assert figures["offset_mv"] == pytest.approx(-2.0, abs=0.01)
    figures = measure.stage_figures(offset_columns((6e-3, -1e-3)))
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.01)


def test_stage_offset_follows_the_vcm_port():
    columns = offset_columns((0.0, 0.0))
    columns["vcm"] = columns["vcm"] + 2e-3
    assert measure.stage_figures(columns)["offset_mv"] == pytest.approx(1.0, abs=0.01)


def test_stage_without_vcm_prints_no_offset():
    assert "offset_mv" not in measure.stage_figures(stage_columns())


def test_gain_error_and_its_sign():
    def error(gain):
        return measure.stage_figures(stage_columns(tau=2e-9, gain=gain))["gain_err_pct"]
    assert error(1.99) == pytest.approx(0.5, rel=0.01)
    assert error(2.0) < 0.01
    assert error(-2.0) == pytest.approx(200, rel=0.01)


def test_supply_current_excludes_long_holds():
    def current(time):
        return np.where(time < 820e-9, 0.5e-3, 2e-3)
    assert measure.stage_figures(stage_columns(current=current))["idd_ma"] == pytest.approx(0.5, rel=0.01)


def test_stage_needs_two_long_holds():
    columns = stage_columns()
    cut = columns["time"] < 1500e-9
    with pytest.raises(measure.MeasureError):
        measure.stage_figures({name: values[cut] for name, values in columns.items()})


def test_stage_command(tmp_path, capsys):
    write_table(tmp_path / "stage.txt", stage_columns())
    assert measure.main(["stage", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"settle_err_mv", "settle_ns", "settle_rise_ns", "settle_fall_ns", "settle_line_ns",
                            "gain_err_pct", "idd_ma", "drift_mv_us"}
    assert float(printed["idd_ma"]) == pytest.approx(0.5, rel=0.01)


# loop

def test_tian_recovers_the_loop_gain_of_a_loaded_break():
    frequency = np.logspace(3, 10, 200)
    s = 2j * np.pi * frequency
    gain = 1000 / (1 + s / (2 * np.pi * 1e5))
    source = 2e3 / (1 + s * 2e3 * 1e-12)
    load = 1 / (s * 100e-15) + 1e5
    expected = gain * load / (source + load)

    # voltage run: v_forward - v_return = 1, the return side a Thevenin source of -gain v_forward
    v_forward = 1 / (1 + gain + source / load)
    current = v_forward / load
    v_return = -gain * v_forward - source * current
    assert np.allclose(v_forward - v_return, 1)

    # current run: 1 A into the joined node
    node = 1 / (1 / load + (1 + gain) / source)
    i_forward = node / load
    i_return = i_forward - 1
    loop = measure.tian_loop_gain(v_return, v_forward, i_return, i_forward)
    assert np.allclose(loop, expected, rtol=1e-9)


def test_tian_without_forward_current_is_the_voltage_ratio():
    v_forward, v_return = np.array([1e-3 + 0j]), np.array([-0.999 + 0j])
    loop = measure.tian_loop_gain(v_return, v_forward, np.array([-1 + 0j]), np.array([0j]))
    assert np.allclose(loop, 999)


def two_pole(frequency, dc, first, second):
    s = 2j * np.pi * frequency
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(2, 10, 2000)
    first, second = 1e4, 100e6
    margin, crossover = measure.phase_margin(frequency, two_pole(frequency, 1e4, first, second))
    omega = np.logspace(6, 9, 200001)
    magnitude = 1e4 / np.sqrt((1 + (omega / first) ** 2) * (1 + (omega / second) ** 2))
    unity = omega[np.argmin(np.abs(magnitude - 1))]
    expected = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossover == pytest.approx(unity, rel=0.01)
    assert 40 < margin < 60


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(2, 10, 200)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 0.5, 1e4, 1e8))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 1e6 + 0 * frequency)


def loop_columns():
    """Tian table of a two-pole loop broken where no current flows into the amplifier."""
    frequency = np.logspace(3, 10, 200)
    v_forward = 1 / (1 + two_pole(frequency, 1e3, 1e5, 3e8))
    columns = {"frequency": frequency}
    for name, values in (("vx_v", v_forward - 1), ("vinn_v", v_forward),
                         ("iinj_i", 1 + 0 * v_forward), ("ivinj_i", 0 * v_forward)):
        columns[name + "_re"], columns[name + "_im"] = values.real, values.imag
    return columns


def test_loop_command_fails_without_the_sampling_table(tmp_path, capsys):
    columns = loop_columns()
    write_table(tmp_path / "loop_hold.txt", columns)
    assert measure.main(["loop", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
    write_table(tmp_path / "loop_sample.txt", columns)
    assert measure.main(["loop", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(float(printed["pm_sample_deg"]))
    assert 45 < float(printed["pm_deg"]) < 90


def test_loop_command_fails_without_the_hold_table(tmp_path, capsys):
    # the deck writes no hold table when the clock is not in the hold state
    write_table(tmp_path / "loop_sample.txt", loop_columns())
    assert measure.main(["loop", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# startup

def startup_columns(settled_after=None, stuck=False, gain=2.0):
    """Supply ramps for 1 us; the output reaches 2 in - vcm from hold settled_after on."""
    highs = [(0, 70e-9)] + [(20e-9 + 100e-9 * k, 70e-9 + 100e-9 * k) for k in range(1, 50)]
    stop = 5020e-9
    time = np.arange(0, stop, STEP)
    supply = np.minimum(time / 1e-6, 1) * VDD
    clock = np.zeros_like(time)
    phase2 = np.zeros_like(time)
    held = np.zeros_like(time)
    output = np.full_like(time, 0.65)
    for index, (start, end) in enumerate(highs):
        level = 0.1 if index % 2 == 0 else -0.1
        clock[(time >= start) & (time < end)] = supply[(time >= start) & (time < end)]
        held[time >= max(start - 45e-9, 0)] = VDD / 2 + level
        hold_end = highs[index + 1][0] - 0.5e-9 if index + 1 < len(highs) else stop
        inside = (time >= end + 1e-9) & (time < hold_end)
        phase2[inside] = supply[inside]
        if stuck:
            output[inside] = 1.1
        elif index >= settled_after:
            output[inside] = VDD / 2 + gain * level
        else:
            output[inside] = VDD / 2 + gain * level + 0.01
    return {"time": time, "vout": output, "vin": held, "vclk": clock, "vsup": supply, "vp2": phase2}


def test_valid_time_is_the_first_good_hold_after_the_last_bad_one():
    # hold k is sampled at 118.5 + 100 k ns; the supply is within 1 mV of 1.2 V from 999.17 ns
    ready = (1 - 1e-3 / VDD) * 1e-6
    valid = measure.valid_time(startup_columns(settled_after=24))
    assert valid == pytest.approx(2518.5e-9 - ready, abs=0.2e-9)


def test_valid_time_when_good_from_the_start():
    ready = (1 - 1e-3 / VDD) * 1e-6
    valid = measure.valid_time(startup_columns(settled_after=0))
    assert valid == pytest.approx(1018.5e-9 - ready, abs=0.2e-9)


def test_stuck_output_fails():
    with pytest.raises(measure.MeasureError):
        measure.valid_time(startup_columns(stuck=True))


def test_wrong_gain_fails():
    with pytest.raises(measure.MeasureError):
        measure.valid_time(startup_columns(settled_after=0, gain=1.9))


def test_no_hold_phase_fails():
    columns = startup_columns(settled_after=0)
    columns["vp2"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError):
        measure.valid_time(columns)


def test_startup_command(tmp_path, capsys):
    ready = (1 - 1e-3 / VDD) * 1e-6
    write_table(tmp_path / "startup.txt", startup_columns(settled_after=24))
    assert measure.main(["startup", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["valid_us"]) == pytest.approx((2518.5e-9 - ready) * 1e6, abs=2e-4)


def test_startup_command_fails_without_its_table(tmp_path, capsys):
    # the deck writes no table when a clock phase is on at the operating point
    assert measure.main(["startup", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
    (tmp_path / "startup.txt").write_text("time vout vin\n0 0.6 0.7\n1e-9 0.6\n")
    assert measure.main(["startup", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
