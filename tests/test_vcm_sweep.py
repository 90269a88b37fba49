import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import vcm_sweep  # noqa: E402

ROWS = [{"name": "settle", "max": 0.4}, {"name": "function", "max": 0.5}]
WORDS = "They simulate the extracted layout of ota_core and the schematics of caps, clkgen, tgate"


def log(figures):
    lines = [f"stage {corner} rvcm={resistance:g}: settle_err_mv={error}, settle_ns={settled}, "
             f"gain_err_pct={gain}, idd_ma=0.486"
             for (corner, resistance), (error, settled, gain) in figures.items()]
    return "\n".join(lines + ["row settle, met: 0.1 mV"]) + "\n"


def sweep(settle_ss_hot=(0.05, 0.2, 0.9), gain_tt=(0.01, 0.1, 0.2)):
    figures = {}
    for index, resistance in enumerate((100, 500, 1000)):
        figures[("tt", resistance)] = (0.03, 20.0, gain_tt[index])
        figures[("ss_hot", resistance)] = (settle_ss_hot[index], 25.0, 0.02)
    return figures


def test_largest_source_meeting_both_rows():
    text = vcm_sweep.report(log(sweep()), WORDS, ["tt", "ss_hot"], [100, 500, 1000], ROWS)
    assert "Up to 500 ohm" in text
    assert "0.200 mV" in text



def test_gain_error_alone_limits_the_source():
    text = vcm_sweep.report(log(sweep(settle_ss_hot=(0.05, 0.1, 0.2), gain_tt=(0.1, 0.6, 0.7))),
                            WORDS, ["tt", "ss_hot"], [100, 500, 1000], ROWS)
    assert "Up to 100 ohm" in text


def test_missing_run_fails():
    figures = sweep()
    del figures[("ss_hot", 500)]
    with pytest.raises(vcm_sweep.SweepError):
        vcm_sweep.report(log(figures), WORDS, ["tt", "ss_hot"], [100, 500, 1000], ROWS)


def test_run_without_row_figures_fails():
    text = log(sweep()).replace("stage tt rvcm=1000: settle_err_mv=0.03, ", "stage tt rvcm=1000: ")
    with pytest.raises(vcm_sweep.SweepError):
        vcm_sweep.report(text, WORDS, ["tt", "ss_hot"], [100, 500, 1000], ROWS)


def test_missing_limit_fails():
    with pytest.raises(vcm_sweep.SweepError):
        vcm_sweep.report(log(sweep()), WORDS, ["tt", "ss_hot"], [100, 500, 1000], ROWS[:1])


def write_run(folder, name, cells):
    run = folder / "spec" / "stage" / name
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench stage\n" + "".join(
        f"* {cell}{', extracted by Magic' if extracted else ''}\n.subckt {cell} a b\n.ends {cell}\n"
        for cell, extracted in cells))


def test_netlists_from_the_runs(tmp_path):
    cells = [("ota_core", True), ("clkgen", False), ("caps", False), ("tgate", False)]
    write_run(tmp_path, "tt_rvcm_100", cells)
    write_run(tmp_path, "ss_hot_rvcm_100", cells)
    words = vcm_sweep.netlists(tmp_path)
    assert "extracted layout of ota_core and" in words
    assert "schematics of caps, clkgen, tgate" in words


def test_runs_on_different_netlists_fail(tmp_path):
    write_run(tmp_path, "tt_rvcm_100", [("ota_core", True), ("tgate", False)])
    write_run(tmp_path, "ss_hot_rvcm_100", [("ota_core", False), ("tgate", False)])
    with pytest.raises(vcm_sweep.SweepError):
        vcm_sweep.netlists(tmp_path)
    with pytest.raises(vcm_sweep.SweepError):
        vcm_sweep.netlists(tmp_path / "none")


def test_command_fails_on_a_missing_log(tmp_path, capsys):
    assert vcm_sweep.main([str(tmp_path / "none.log"), str(tmp_path), "tt", "100"]) == 1
    assert capsys.readouterr().out == ""
