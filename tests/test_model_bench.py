import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402


def gain_log(levels, gains):
    lines = []
    for level, gain in zip(levels, gains):
        lines += [f"level {level} 2.5e-06", f"gain {gain}"]
    return "\n".join(lines) + "\n"


def test_echoed_value_is_read():
    assert model.echoed("x\ngm_s = 0.0010559\n", "gm_s") == pytest.approx(1.0559e-3)


@pytest.mark.parametrize("log", ["nothing here\n", "gm_s = abc\n", "gm_s=0.001\n"])
def test_missing_or_garbled_echo_fails(log):
    with pytest.raises(MeasureError):
        model.echoed(log, "gm_s")


def test_gain_sweep_is_read_in_order():
    levels = model.GAIN_LEVELS + 0.6
    gains = np.linspace(1e4, 3e4, len(levels))
    read_levels, read_gains = model.read_gain(gain_log(levels, gains))
    assert read_levels == pytest.approx(levels)
    assert read_gains == pytest.approx(gains)


def test_gain_sweep_with_a_point_missing_fails():
    levels = model.GAIN_LEVELS[:-1] + 0.6
    with pytest.raises(MeasureError):
        model.read_gain(gain_log(levels, np.ones(len(levels))))


def test_gain_sweep_whose_levels_fall_fails():
    levels = model.GAIN_LEVELS[::-1] + 0.6
    with pytest.raises(MeasureError):
        model.read_gain(gain_log(levels, np.ones(len(levels))))


def test_point_with_a_garbled_number_fails():
    with pytest.raises(MeasureError):
        model.points("leak 0.4 -2e-12\nleak 0.8 nan?\n", "leak", 2, 2)


def test_cap_of_six_tenths_of_a_picofarad():
    assert model.cap(0.6e-12) == "w=20.00u l=20.00u"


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
