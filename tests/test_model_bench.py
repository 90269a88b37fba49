import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model  # noqa: E402
import trisca  # noqa: E402
from measure import MeasureError  # noqa: E402


def gain_log(levels, gains, errors=None):
    errors = np.full(len(levels), 2.5e-6) if errors is None else errors
    lines = []
    for level, gain, error in zip(levels, gains, errors):
        lines += [f"level {level} {error}", f"gain {gain}"]
    return "\n".join(lines) + "\n"


LEVELS = np.linspace(0.05, 1.15, model.GAIN_POINTS)


def test_echoed_value_is_read():
    assert model.echoed("x\ngm_s = 0.0010559\n", "gm_s") == pytest.approx(1.0559e-3)


@pytest.mark.parametrize("log", ["nothing here\n", "gm_s = abc\n", "gm_s=0.001\n"])
def test_missing_or_garbled_echo_fails(log):
    with pytest.raises(MeasureError):
        model.echoed(log, "gm_s")


def test_gain_sweep_is_read_in_order():
    gains = np.linspace(1e4, 3e4, len(LEVELS))
    read_levels, read_gains = model.read_gain(gain_log(LEVELS, gains), 0.6)
    assert read_levels == pytest.approx(LEVELS)
    assert read_gains == pytest.approx(gains)


def test_gain_sweep_with_a_point_missing_fails():
    with pytest.raises(MeasureError):
        model.read_gain(gain_log(LEVELS[:-1], np.ones(len(LEVELS) - 1)), 0.6)


def test_gain_sweep_whose_levels_fall_fails():
    with pytest.raises(MeasureError):
        model.read_gain(gain_log(LEVELS[::-1], np.ones(len(LEVELS))), 0.6)


def test_gain_sweep_that_misses_a_level_in_the_range_fails():
    errors = np.full(len(LEVELS), 2e-6)
    errors[len(LEVELS) // 2 + 3] = 1.5e-3
    with pytest.raises(MeasureError):
        model.read_gain(gain_log(LEVELS, np.ones(len(LEVELS)), errors), 0.6)


def test_gain_sweep_may_fall_short_near_the_limits():
    errors = np.full(len(LEVELS), 2e-6)
    errors[0] = errors[-1] = 5e-3
    levels, _ = model.read_gain(gain_log(LEVELS, np.ones(len(LEVELS)), errors), 0.6)
    assert len(levels) == len(LEVELS)


def test_gain_sweep_spans_the_output_limits():
    shifts = model.gain_levels((0.0, 1.2), 1.2)
    assert shifts[0] == pytest.approx(-0.6 + model.GAIN_MARGIN) and shifts[-1] == pytest.approx(0.6 - model.GAIN_MARGIN)
    assert len(shifts) == model.GAIN_POINTS


@pytest.mark.parametrize("gains, expected", [([1, 500, 2e3, 3e4, 2e3, 900, 2e3], (0.2, 0.4)),
                                             ([2e3, 2e3, 2e3, 3e4, 1e3, 10, 1], (0.0, 0.4))])
def test_gain_range_is_the_run_above_the_floor(gains, expected):
    levels = np.linspace(0.0, 0.6, 7)
    assert model.gain_range(levels, np.array(gains, dtype=float)) == pytest.approx(expected)


def test_servo_loses_its_typed_load():
    deck = model.servo("hold")
    assert "XCL" not in deck and "XCF" not in deck
    assert "trisca_switches" in deck and "adc_load" in deck


@pytest.mark.parametrize("state, high", [("hold", {"p1b", "p1eb", "p2"}), ("sampling", {"p1", "p1e", "p2b"})])
def test_phase_sources_of_each_state(state, high):
    lines = model.phase_sources(state).splitlines()
    assert {line.split()[1] for line in lines if line.endswith("{vdd}")} == high
    assert len(lines) == 6


def test_point_with_a_garbled_number_fails():
    with pytest.raises(MeasureError):
        model.points("leak 0.4 -2e-12\nleak 0.8 nan?\n", "leak", 2, 2)


def test_stage_deck_keeps_the_title_and_reads_the_corner(tmp_path):
    deck = model.stage_deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("Trisca stage transient")
    assert f".include {tmp_path / 'header.spice'}" in lines
    assert ".include spice/trisca.spice" not in deck


def test_logged_run_that_is_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.logged(tmp_path, "gain", "")


def test_bench_without_signoff_settings_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 2


def test_records_of_a_missing_run_are_written_as_failed(tmp_path, capsys):
    sys.path.insert(0, str(ROOT / "scripts"))
    import model_records
    assert model_records.main([str(tmp_path / "tt")]) == 1
    assert "| tt | failed:" in capsys.readouterr().out
    assert model_records.main([]) == 2


# capacitors and clock

def capacitor_log(charged=1.1e-12):
    lines = [f"charged {level} {charged * (1 + level)}" for level in model.SWITCH_LEVELS]
    lines += ["sampling_f = 1.01e-12", "feedback_f = 0.99e-12", "bottom_f = 1.5e-14", "summing_f = 2.05e-12"]
    return "\n".join(lines) + "\n"


def test_capacitances_are_read():
    found = model.capacitances(capacitor_log())
    assert found["sampling"] == pytest.approx(1.01e-12) and found["feedback"] == pytest.approx(0.99e-12)
    assert found["charged"][:, 0] == pytest.approx(model.SWITCH_LEVELS)


def test_negative_capacitance_fails():
    with pytest.raises(MeasureError):
        model.capacitances(capacitor_log(charged=-1e-12))


def clock_table(hold_delay=4.5e-9, release_delay=2.3e-9, x_steps=(10e-3, 12e-3, 14e-3), b_step=20e-3):
    time = np.linspace(0, 230e-9, 23001)
    clock = np.where((time > 10e-9) & (time < 60e-9) | (time > 110e-9) & (time < 160e-9), 1.2, 0.0)
    p1e = np.where((time > 10e-9) & (time < 62e-9) | (time > 110e-9) & (time < 162e-9), 1.2, 0.0)
    p2 = np.where((time > 60e-9 + hold_delay) & (time < 110e-9 + release_delay)
                  | (time > 160e-9 + hold_delay) & (time < 210e-9 + release_delay), 1.2, 0.0)
    opened = time > 62e-9
    return [{"time": time, "vclk": clock, "vp1e": p1e, "vp2": p2, "vsup": np.full(time.shape, 1.2),
             "vx": 0.62 + step * opened, "va": np.full(time.shape, 0.6), "vb": 0.6 + b_step * opened}
            for step in x_steps]


def test_clock_figures_of_known_edges_and_charge():
    capacitors = {"sampling": 1e-12, "feedback": 1e-12, "summing": 2e-12}
    figures = model.clock_figures(clock_table(), capacitors, 0.1e-12)
    assert figures["hold_delay"] == pytest.approx(4.5e-9, abs=0.02e-9)
    assert figures["release_delay"] == pytest.approx(2.3e-9, abs=0.02e-9)
    # 2.1 pF of island up 10, 12 and 14 mV, less Cf's bottom plate up 20 mV
    assert figures["x_charge"] == pytest.approx(2.1e-12 * np.array([10e-3, 12e-3, 14e-3]) - 1e-12 * 20e-3, rel=1e-6)


def test_clock_without_a_hold_fails():
    tables = clock_table()
    tables[1]["vp2"] = np.zeros(tables[1]["time"].shape)
    with pytest.raises(MeasureError):
        model.clock_figures(tables, {"sampling": 1e-12, "feedback": 1e-12, "summing": 2e-12}, 0.1e-12)


def test_load_capacitance_from_the_admittance():
    frequency = np.logspace(5, 9, 41)
    table = {"frequency": frequency, "load_re": np.zeros(41), "load_im": 2 * np.pi * frequency * 1.9e-12}
    assert model.load_capacitance(table) == pytest.approx(1.9e-12)


# the stage at the corner

def parameters():
    levels = np.array(model.SWITCH_LEVELS)
    return {"leak": np.array([[0.35, 2e-12], [0.85, -1e-12]]),
            "capacitors": {"sampling": 1.01e-12, "feedback": 0.99e-12, "bottom": 1.5e-14, "summing": 2.05e-12,
                           "charged": np.column_stack((levels, 1.1e-12 + 0.1e-12 * levels))},
            "clock": {"hold_delay": 4.5e-9, "release_delay": 2.3e-9, "x_charge": np.array([6e-15, 7e-15, 9e-15])},
            "gm_ac": 1e-3, "hold_load": 2e-12, "sampling_load": 2.5e-12}


def test_corner_stage_of_known_parameters(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    stage = model.corner_stage(parameters())
    assert (stage.vdd, stage.temperature) == (1.2, -40)
    assert (stage.sampling, stage.feedback) == (1.01e-12, 0.99e-12)
    assert stage.summing_parasitic == pytest.approx(0.05e-12)
    # 2 pA into x at 0.35 V drives the output down at 2 mV/ms
    assert stage.drift_at(0.35) == pytest.approx(-2e-12 / 0.99e-12)
    assert stage.drift_at(0.85) == pytest.approx(1e-12 / 0.99e-12)
    assert stage.charged_at(0.75) == pytest.approx(1.1e-12 + 0.1e-12 * 0.15)
    assert stage.charge_at(0.6625) == pytest.approx(8e-15) and stage.sample_time == pytest.approx(45.5e-9)


def ideal_ota(unity=100e6, dc_gain=1e5, vcmi=0.62):
    frequency = np.logspace(0, 10, 401)
    gain = dc_gain / (1 + 1j * frequency * dc_gain / unity)
    drive = np.linspace(-0.5, 0.5, 20001)
    levels = np.linspace(0.05, 1.15, 23)
    return trisca.Ota(frequency=frequency, hold_gain=gain, sampling_gain=gain, levels=levels,
                      dc_gain=np.full(levels.shape, dc_gain), drive=drive, current=1e-3 * drive, swing=(0.0, 1.2),
                      input_capacitance=0.0, noise_density=np.full(frequency.shape, 10e-9), vcmi=vcmi)


def ideal_stage(**changes):
    return trisca.Stage(**{"vdd": 1.2, "temperature": 27, "summing_parasitic": 0.0, "adc_capacitance": 0.0,
                           "hold_delay": 0.0, **changes})


def test_stage_offset_is_the_x_charge_over_twice_cf():
    ota = ideal_ota(dc_gain=1e9)
    stage = ideal_stage(x_charge=np.full(2, 8e-15))
    assert model.stage_offset(ota, stage) == pytest.approx(-4e-3, rel=1e-4)


def test_stage_offset_keeps_the_largest_with_its_sign():
    ota = ideal_ota(dc_gain=1e9)
    stage = ideal_stage(drift_levels=np.array([0.3, 0.9]), drift=np.array([-2e3, 1e3]))
    # -1.75 mV/us at the lowest level (0.35 V) over a 1 us hold, halved
    assert model.stage_offset(ota, stage) == pytest.approx(-0.875e-3, rel=1e-3)


def test_model_settling_by_direction_is_the_worst():
    ota = ideal_ota(vcmi=0.62)
    loop = trisca.HoldLoop(ota, ideal_stage())
    settling = model.model_settling([(0.62, loop)], ideal_stage())
    tau = 1 / (2 * np.pi * 50e6)
    # the largest step of each direction sets it: 0.85 - 0.62 up and 0.62 - 0.35 down
    assert settling["rise"] == pytest.approx(tau * np.log(0.23 / 0.4e-3), rel=0.01)
    assert settling["fall"] == pytest.approx(tau * np.log(0.27 / 0.4e-3), rel=0.01)


@pytest.mark.parametrize("model_times, stage_times, expected", [
    ({"rise": 20.0, "fall": 25.0}, {"rise": 21.0, "fall": 22.0}, {"rise": 1.0, "fall": 3.0}),
    ({"rise": 25.0, "fall": 20.0}, {"rise": 22.0, "fall": 21.0}, {"rise": 3.0, "fall": 1.0}),
    ({"rise": 18.0, "fall": 19.0}, {"rise": 21.0, "fall": 20.0}, {"rise": 3.0, "fall": 1.0})])
def test_comparison_takes_each_direction_and_the_larger(model_times, stage_times, expected):
    figures = {f"model_settle_{name}_ns": value for name, value in model_times.items()}
    transistors = {"settle_ns": max(stage_times.values()), "offset_mv": -4.2,
                   **{f"settle_{name}_ns": value for name, value in stage_times.items()}}
    compared = model.comparison(figures, transistors)
    for name, value in expected.items():
        assert compared[f"settle_diff_{name}_ns"] == pytest.approx(value)
    assert compared["settle_diff_ns"] == pytest.approx(max(expected.values()))
    assert compared["stage_offset_mv"] == -4.2


def test_comparison_without_settling_leaves_the_row_out():
    assert "settle_diff_ns" not in model.comparison({"model_settle_rise_ns": 20.0}, {"offset_mv": 1.0})


def test_model_figures_of_an_ideal_stage():
    ota = ideal_ota()
    stage = ideal_stage(x_charge=np.full(2, 2e-15), source_resistance=0.0)
    switch = trisca.Switch(levels=np.array([0.0, 0.6, 1.2]), resistance=np.full(3, 20.0))
    figures, record = model.model_figures(ota, switch, stage)
    assert figures["beta"] == pytest.approx(0.5)
    assert figures["sfdr_db"] > 100
    assert figures["model_offset_mv"] == pytest.approx(-1.0, rel=5e-3)
    assert figures["sample_time_ns"] == pytest.approx(50.0)
    tau = 1 / (2 * np.pi * 50e6)
    assert figures["model_settle_fall_ns"] == pytest.approx(tau * np.log(0.27 / 0.4e-3) * 1e9, rel=0.01)
    assert figures["model_settle_ns"] == figures["model_settle_fall_ns"] > figures["model_settle_rise_ns"]
    assert figures["noise_ktc_uvrms"] == pytest.approx(np.sqrt(2 * trisca.BOLTZMANN * 300.15 / 1e-12) * 1e6, rel=1e-3)
    assert np.std(record) == pytest.approx(trisca.TONE_AMPLITUDE / np.sqrt(2), rel=1e-3)


def test_main_prints_the_comparison(monkeypatch, tmp_path, capsys):
    for name, value in {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                        "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, str(value))
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text("")
    switch = trisca.Switch(levels=np.array([0.0, 0.6, 1.2]), resistance=np.full(3, 20.0))
    known = parameters()
    known["clock"]["x_charge"] = np.zeros(3)
    monkeypatch.setattr(model, "block_simulations", lambda *_: (ideal_ota(), switch, known))
    monkeypatch.setattr(model, "simulate", lambda *_: "")
    monkeypatch.setattr(model, "read_table", lambda _: {})
    monkeypatch.setattr(model, "stage_figures", lambda _: {"settle_ns": 30.0, "settle_rise_ns": 25.0,
                                                           "settle_fall_ns": 30.0, "offset_mv": -4.0})
    assert model.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    fall = float(printed["model_settle_fall_ns"])
    rise = float(printed["model_settle_rise_ns"])
    assert float(printed["settle_diff_fall_ns"]) == pytest.approx(abs(fall - 30.0), abs=1e-4)
    assert float(printed["settle_diff_rise_ns"]) == pytest.approx(abs(rise - 25.0), abs=1e-4)
    assert float(printed["settle_diff_ns"]) == pytest.approx(max(abs(fall - 30.0), abs(rise - 25.0)), abs=1e-4)
    assert float(printed["stage_offset_mv"]) == -4.0
    assert float(printed["sample_time_ns"]) == pytest.approx(45.5)


def test_gain_deck_runs_the_unloaded_servo(tmp_path):
    deck = model.gain_deck(tmp_path / "header.spice", tmp_path / "cells.spice", np.array([-0.1, 0.1]))
    assert "XCL" not in deck and "trisca_switches" not in deck
    assert "foreach shift -0.1000 0.1000" in deck


@pytest.mark.parametrize("holds", [((-0.25, 0.25), (-0.25, -0.2)), ((-0.25, -0.2), (-0.25, 0.25))])
def test_model_settling_takes_the_adc_sample_that_is_furthest(holds):
    ota = ideal_ota(vcmi=0.62)
    stage = ideal_stage(adc_capacitance=1e-12, hold_delay=4e-9)
    loop = trisca.HoldLoop(ota, stage)
    far = trisca.hold_settling_time(loop, stage, 0.35, 0.85)
    near = trisca.hold_settling_time(loop, stage, 0.35, 0.4)
    assert far > near + 0.5e-9
    assert model.model_settling([(0.62, loop)], stage, holds)["fall"] == pytest.approx(far)


def test_open_loop_of_a_false_operating_point_fails():
    table = {"gain_re": np.array([1e-9, 1e-9]), "gain_im": np.zeros(2)}
    with pytest.raises(MeasureError):
        model.complex_gain(table)
    assert model.complex_gain({"gain_re": np.array([3e4, 1.0]), "gain_im": np.zeros(2)})[0] == 3e4
