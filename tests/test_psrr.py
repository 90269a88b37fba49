import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import psrr  # noqa: E402
from test_measure import write_table  # noqa: E402

VDD = 1.2
PERIOD = 100e-9
STEP = 0.25e-9
FREQUENCY = psrr.CYCLES / (psrr.SAMPLES * PERIOD)


def psrr_columns(held_tone=0.3e-3, supply_tone=10e-3, frequency=FREQUENCY, sampling_tone=3e-3,
                 drift=0.0, periods=psrr.SAMPLES + 4):
    """The psrr bench's table: clk high for the first half of each period, a tone on the supply.

    The output carries held_tone while clk is low and a larger sampling_tone while it is
    high, so that a sample taken on the wrong edge reads the wrong amplitude.
    """
    time = np.arange(0, periods * PERIOD + 5e-9, STEP)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < 50e-9, VDD, 0.0)
    ripple = np.sin(2 * np.pi * frequency * time)
    holding = clock < VDD / 2
    output = np.where(holding, 0.8 + held_tone * np.sin(2 * np.pi * frequency * time + 0.7),
                      0.62 + sampling_tone * ripple)
    output = output + drift * time
    return {"time": time, "vout": output, "vclk": clock, "vsup": VDD + supply_tone * ripple}


# tone fit

def test_tone_of_known_amplitude():
    index = np.arange(psrr.SAMPLES)
    samples = 0.5 + 2e-3 * np.cos(2 * np.pi * psrr.CYCLES * index / psrr.SAMPLES - 0.4)
    amplitude, phase, residual = psrr.tone(samples)
    assert amplitude == pytest.approx(2e-3, rel=1e-9)
    assert phase == pytest.approx(-0.4, abs=1e-9)
    assert residual < 1e-12


def test_tone_of_the_next_bin_is_not_counted():
    index = np.arange(psrr.SAMPLES)
    amplitude, _, residual = psrr.tone(1e-3 * np.sin(2 * np.pi * (psrr.CYCLES + 1) * index / psrr.SAMPLES))
    assert amplitude < 1e-12
    assert residual == pytest.approx(1e-3 / math.sqrt(2), rel=1e-6)


# bench figures

def test_rejection_of_known_tones():
    figures = psrr.psrr_figures(psrr_columns(held_tone=0.3e-3))
    assert figures["hold_tone_mv"] == pytest.approx(0.3, rel=1e-3)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(10 / 0.3), abs=0.01)
    figures = psrr.psrr_figures(psrr_columns(held_tone=0.15e-3, supply_tone=20e-3))
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(20 / 0.15), abs=0.01)


def test_samples_are_taken_in_the_hold():
    # the sampling phase carries ten times the hold's tone; the wrong edge would read it
    figures = psrr.psrr_figures(psrr_columns(held_tone=0.3e-3, sampling_tone=3e-3))
    assert figures["hold_tone_mv"] == pytest.approx(0.3, rel=1e-3)


def test_rejection_with_a_slowly_drifting_output():
    # 10 uV over the record, as the stage drifts at the start
    figures = psrr.psrr_figures(psrr_columns(held_tone=0.3e-3, drift=3.0))
    assert figures["hold_tone_mv"] == pytest.approx(0.3, rel=0.02)


def test_short_record_fails():
    with pytest.raises(measure.MeasureError):
        psrr.psrr_figures(psrr_columns(periods=psrr.SAMPLES - 2))


def test_quiet_supply_fails():
    with pytest.raises(measure.MeasureError):
        psrr.psrr_figures(psrr_columns(supply_tone=0.0))


def test_supply_tone_off_the_record_fails():
    with pytest.raises(measure.MeasureError):
        psrr.psrr_figures(psrr_columns(frequency=FREQUENCY * 1.1))


def test_uneven_clock_fails():
    columns = psrr_columns()
    late = columns["time"] > 3e-6
    columns["time"] = np.where(late, columns["time"] + 20e-9, columns["time"])
    with pytest.raises(measure.MeasureError):
        psrr.psrr_figures(columns)


# command

def test_command_prints_figures(tmp_path, capsys):
    write_table(tmp_path / "psrr.txt", psrr_columns(held_tone=0.3e-3))
    assert psrr.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["psrr_db"]) == pytest.approx(30.46, abs=0.01)
    assert float(printed["hold_tone_mv"]) == pytest.approx(0.3, rel=1e-3)


def test_command_fails_without_a_table(tmp_path, capsys):
    assert psrr.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_command_fails_on_a_garbled_table(tmp_path, capsys):
    (tmp_path / "psrr.txt").write_text("time vout vclk vsup\n0 0.8 1.2 1.2\n1e-9 0.8 oops 1.2\n")
    assert psrr.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
