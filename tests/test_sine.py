import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sine  # noqa: E402
from measure import MeasureError  # noqa: E402


def sine_table(hd2=-80.0, periods=68, skew=0.0):
    """A stage whose output at each clock rise is a 7-in-64 sine with a second harmonic of hd2 dBc."""
    time = np.arange(0, periods * 100e-9 + 70e-9, 0.1e-9)
    clock = np.where(((time - 20e-9) % 100e-9) < 50e-9, 1.2, 0.0)
    phase = 2 * np.pi * 1.09375e6 * (time - skew)
    output = 0.6 + 0.25 * np.sin(phase) + 0.25 * 10 ** (hd2 / 20) * np.sin(2 * phase + 0.4)
    return {"time": time, "vclk": clock, "vsup": np.full(time.shape, 1.2), "vout": output,
            "vadc": np.interp(time - 2e-9, time, output), "vin": output}


def test_known_second_harmonic_is_found():
    figures = sine.sine_figures(sine_table(hd2=-80.0))
    assert figures["hd2_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(80.0, abs=0.1)
    assert figures["hd3_dbc"] < -200


def test_samples_are_taken_at_the_clock_rise():
    table = sine_table()
    rises = np.arange(69) * 100e-9 + 20e-9
    samples = sine.samples_at_rises(table, "vout", delay=-1e-9)
    assert len(samples) == sine.SAMPLES
    assert samples == pytest.approx(np.interp(rises[-64:] - 1e-9, table["time"], table["vout"]), abs=1e-4)


def test_too_few_periods_fail():
    with pytest.raises(MeasureError):
        sine.sine_figures(sine_table(periods=40))


def test_record_without_a_carrier_fails():
    with pytest.raises(MeasureError):
        sine.harmonics(np.full(64, 0.6))


def test_output_is_read_before_the_adc_switch_opens():
    table = sine_table()
    rises = np.arange(69) * 100e-9 + 20e-9
    table["vout"] = table["vout"] + 0.01 * (((table["time"] - 20e-9) % 100e-9) < 0.5e-9)
    assert sine.sine_figures(table)["sfdr_db"] == pytest.approx(sine.harmonics(
        np.interp(rises[-64:] - 1e-9, table["time"], table["vout"]))["sfdr_db"], abs=1e-3)
