import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import boost  # noqa: E402
from measure import MeasureError  # noqa: E402

NETLIST = """.subckt ota vdd vss inp inn out vbn
XM6 out gate6 casc6 vss sg13_lv_nmos w=55u l=0.5u ng=5 m=1
Xboostn vdd vss casc5 casc6 gate6 vbp vbnb vbnc boostn
.ends
.subckt other a b
Xboostn vdd vss a b c d e f boostn
.ends
"""

SENSE = -0.7
DC_GAIN = 100.0
POLE = 1e6
SECOND_POLE = 100e6


# netlist

def test_break_leads_the_output_through_the_sources():
    text, nets = boost.break_loop(NETLIST, "xboostn")
    assert nets == ("casc5", "casc6", "gate6")
    lines = text.splitlines()
    assert "Xboostn vdd vss casc5 casc6 gate6_driven vbp vbnb vbnc boostn" in lines
    ends = lines.index(".ends")
    assert lines[ends - 2:ends] == ["vbreak gate6 gate6_driven dc 0 ac {break_v}",
                                    "ibreak 0 gate6_driven dc 0 ac {break_i}"]
    assert "Xboostn vdd vss a b c d e f boostn" in lines
    assert "XM6 out gate6 casc6 vss sg13_lv_nmos w=55u l=0.5u ng=5 m=1" in lines


@pytest.mark.parametrize("text, instance", [
    (NETLIST, "xboostp"),
    (NETLIST.replace(".subckt ota", ".subckt amp"), "xboostn"),
    (NETLIST.replace("Xboostn vdd vss casc5", "Xboostn vdd vss casc5 casc5\nXboostn vdd vss casc5", 1), "xboostn"),
    ("Xboostn vdd vss a\n.subckt ota a\nXboostn vdd vss a\n.ends\n", "xboostn"),
])
def test_break_refuses_a_netlist_it_cannot_read(text, instance):
    with pytest.raises(MeasureError):
        boost.break_loop(text, instance)


# figures

def tables(frequency, loop_high_pass=None, forward_current=0.0):
    """Voltage and current runs of a booster of gain DC_GAIN with poles POLE and SECOND_POLE,
    whose inputs see SENSE times its cascode gate."""
    s = 2j * math.pi * frequency
    own = DC_GAIN / ((1 + s / (2 * math.pi * POLE)) * (1 + s / (2 * math.pi * SECOND_POLE)))
    if loop_high_pass is not None:
        sense = SENSE * s / (s + 2 * math.pi * loop_high_pass)
    else:
        sense = SENSE * np.ones_like(s)
    loop = -own * sense
    gate = 1 / (1 + loop)
    driven = -loop * gate
    through = np.full_like(s, -forward_current)

    def split(name, values):
        return {name + "_re": values.real, name + "_im": values.imag}

    voltage = {"frequency": frequency, **split("vx_v", driven), **split("vinn_v", gate),
               **split("sense", sense * gate), **split("ivinj_i", np.zeros_like(s))}
    current = {"frequency": frequency, **split("ivinj_i", through)}
    return voltage, current


def expected_margin():
    loop = lambda f: abs(-SENSE) * DC_GAIN / abs((1 + 1j * f / POLE) * (1 + 1j * f / SECOND_POLE))
    crossover = brentq(lambda f: loop(f) - 1, POLE, SECOND_POLE * 10)
    margin = 180 - math.degrees(math.atan(crossover / POLE) + math.atan(crossover / SECOND_POLE))
    unity = brentq(lambda f: DC_GAIN / abs((1 + 1j * f / POLE) * (1 + 1j * f / SECOND_POLE)) - 1, POLE,
                   SECOND_POLE * 10)
    return margin, crossover, unity


FREQUENCY = np.logspace(0, 10, 401)


def test_known_two_pole_booster():
    margin, crossover, gain, unity = boost.booster_figures(*tables(FREQUENCY))
    want_margin, want_crossover, want_unity = expected_margin()
    assert margin == pytest.approx(want_margin, abs=0.5)
    assert crossover == pytest.approx(want_crossover, rel=0.02)
    assert gain == pytest.approx(40.0, abs=0.05)
    assert unity == pytest.approx(want_unity, rel=0.02)


def test_loop_that_rises_through_unity_first_is_judged_where_it_falls():
    margin, crossover, gain, _ = boost.booster_figures(*tables(FREQUENCY, loop_high_pass=1e3))
    want_margin, want_crossover, _ = expected_margin()
    assert crossover == pytest.approx(want_crossover, rel=0.02)
    assert margin == pytest.approx(want_margin, abs=1.0)
    assert gain == pytest.approx(40.0, abs=0.05)


def test_runs_on_other_frequencies_fail():
    voltage, _ = tables(FREQUENCY)
    _, current = tables(FREQUENCY[:-1])
    with pytest.raises(MeasureError):
        boost.booster_figures(voltage, current)


def test_booster_whose_inputs_do_not_move_fails():
    voltage, current = tables(FREQUENCY)
    voltage["sense_re"] = np.zeros_like(FREQUENCY)
    voltage["sense_im"] = np.zeros_like(FREQUENCY)
    with pytest.raises(MeasureError):
        boost.booster_figures(voltage, current)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_case_in_either_order(order):
    cases = [(("xboostn", "lo"), (72.0, 80e6, 41.0, 85e6)), (("xboostp", "hi"), (61.0, 55e6, 52.0, 60e6))]
    figures = boost.summary(dict(cases[::order]))
    assert figures["boost_pm_deg"] == 61.0
    assert figures["boost_gain_db"] == 41.0
    assert figures["boostp_hi_crossover_mhz"] == pytest.approx(55.0)
    assert figures["boostn_lo_unity_mhz"] == pytest.approx(85.0)


# logs and inputs

def test_level_error_is_read_from_the_log():
    assert boost.level_error("noise\nlevel_error = 3.6e-05\n") == pytest.approx(3.6e-5)
    with pytest.raises(MeasureError):
        boost.level_error("level_error = \n")


@pytest.mark.parametrize("log, fails", [
    ("level_error = 2.1e-05\n", False),
    ("Error: no such vector v.xdut.xota.vbreak#branch\nlevel_error = 2.1e-05\n", True),
    ("doAnalyses: TRAN:  Timestep too small\nerror: simulation aborted\n", True),
])
def test_an_error_in_the_log_fails_the_run(tmp_path, monkeypatch, log, fails):
    class Finished:
        returncode = 0
        stdout = log
        stderr = ""

    monkeypatch.setattr(boost.subprocess, "run", lambda *arguments, **options: Finished())
    if fails:
        with pytest.raises(MeasureError):
            boost.simulate(tmp_path, "case", "title\n.end\n")
    else:
        assert boost.simulate(tmp_path, "case", "title\n.end\n") == log


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert boost.main() == 2


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert boost.main() == 1
    assert capsys.readouterr().out == ""


# the extracted core: one flat subcircuit, one device a finger

FLAT = """.subckt ota_core vdd vss inp inn out iref vcmi
X1 xota_fold2 xota_gate4 out vdd sg13_lv_pmos w=10u l=0.25u
X2 out xota_gate4 xota_fold2 vdd sg13_lv_pmos w=10u l=0.25u
X3 xota_xboostp_fold2 vbpc xota_gate4 vdd sg13_lv_pmos w=6.65u l=0.25u
X4 xota_gate4 vbnc xota_xboostp_low2 vss sg13_lv_nmos w=9u l=0.5u
X5 vdd xota_gate4 cap_cmim l=22u w=22u
X6 out xota_gate6 xota_casc6 vss sg13_lv_nmos w=11u l=0.5u
C1 xota_gate4 vss 12.9f
.ends
"""


def test_flat_break_keeps_the_cascode_gates_and_moves_the_booster():
    text, nets = boost.break_flat(FLAT, "xboostp")
    assert nets == ("xota_fold1", "xota_fold2", "xota_gate4")
    lines = text.splitlines()
    # the cascode's fingers, the other booster's cascode and the wiring stay as drawn
    for line in FLAT.splitlines():
        if line.split()[0] in ("X1", "X2", "X6", "C1"):
            assert line in lines
    assert "X3 xota_xboostp_fold2 vbpc xota_gate4_driven vdd sg13_lv_pmos w=6.65u l=0.25u" in lines
    assert "X4 xota_gate4_driven vbnc xota_xboostp_low2 vss sg13_lv_nmos w=9u l=0.5u" in lines
    assert "X5 vdd xota_gate4_driven cap_cmim l=22u w=22u" in lines
    ends = lines.index(".ends")
    assert lines[ends - 2:ends] == ["vbreak xota_gate4 xota_gate4_driven dc 0 ac {break_v}",
                                    "ibreak 0 xota_gate4_driven dc 0 ac {break_i}"]


@pytest.mark.parametrize("text, instance", [
    (FLAT, "xboostq"),                                           # no such booster
    (FLAT.replace("ota_core", "ota_shell"), "xboostp"),          # no core
    ("\n".join(line for line in FLAT.splitlines() if not line.startswith(("X1", "X2"))), "xboostp"),
    ("\n".join(line for line in FLAT.splitlines() if not line.startswith(("X3", "X4", "X5"))), "xboostp"),
])
def test_flat_break_refuses_a_core_without_both_sides(text, instance):
    with pytest.raises(MeasureError):
        boost.break_flat(text, instance)


def test_break_any_tells_schematic_from_extracted():
    _, nets, probe = boost.break_any(NETLIST, "xboostn")
    assert (nets, probe) == (("casc5", "casc6", "gate6"), "xdut.xota")
    _, nets, probe = boost.break_any(FLAT, "xboostp")
    assert (nets, probe) == (("xota_fold1", "xota_fold2", "xota_gate4"), "xdut")
