import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import margins  # noqa: E402
from measure import MeasureError  # noqa: E402

# the schematic's shape: ota_core holds the bias generator and the ota, which holds both boosters
HIERARCHY = """.subckt ota_core vdd vss inp inn out iref vcmi
xbias vdd vss iref vbn vbp vbpc vbnc vcmi vbnb bias
xota vdd vss inp inn out vbn vbp vbpc vbnc vbnb ota
.ends
.subckt bias vdd vss iref vbn vbp vbpc vbnc vcmi vbnb
XMCM1 vcmi vcmi tailr vss sg13_lv_nmos w=1u l=0.25u ng=1 m=1
XMCM0 tailr vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=2 m=1
.ends
.subckt ota vdd vss inp inn out vbn vbp vbpc vbnc vbnb
XM1 fold1 inp tail vss sg13_lv_nmos w=24u l=0.25u ng=6 m=1
XM2 fold2 inn tail vss sg13_lv_nmos w=24u l=0.25u ng=6 m=1
XM0 tail vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=5 m=1
XM9 fold1 vbp vdd vdd sg13_lv_pmos w=748u l=1u ng=34 m=1
XM10 fold2 vbp vdd vdd sg13_lv_pmos w=748u
+ l=1u ng=34 m=1
XM3 mirror vbpc fold1 vdd sg13_lv_pmos w=80u l=0.25u ng=8 m=1
XM4 out gate4 fold2 vdd sg13_lv_pmos w=240u l=0.25u ng=24 m=1
XM5 mirror vbnc casc5 vss sg13_lv_nmos w=55u l=0.5u ng=5 m=1
XM6 out gate6 casc6 vss sg13_lv_nmos w=132u l=0.2u ng=12 m=1
XM7 casc5 mirror vss vss sg13_lv_nmos w=96u l=0.15u ng=8 m=1
XM8 casc6 mirror vss vss sg13_lv_nmos w=96u l=0.15u ng=8 m=1
Xboostp vdd vss fold1 fold2 gate4 vbn vbp vbpc vbnc boostp
Xboostn vdd vss casc5 casc6 gate6 vbp vbnb vbnc boostn
.ends
.subckt boostp vdd vss inp inn out vbn vbp vbpc vbnc
XIN1 fold1 inp source vss sg13_lv_nmos w=9u l=0.25u ng=2 m=1
XIN2 fold2 inn source vss sg13_lv_nmos w=9u l=0.25u ng=2 m=1
XTAIL source vbn vss vss sg13_lv_nmos w=11.4u l=0.5u ng=2 m=1
XSOURCE1 fold1 vbp vdd vdd sg13_lv_pmos w=242u l=1u ng=11 m=1
XSOURCE2 fold2 vbp vdd vdd sg13_lv_pmos w=242u l=1u ng=11 m=1
XCASC1 mirror vbpc fold1 vdd sg13_lv_pmos w=33.25u l=0.25u ng=5 m=1
XCASC2 out vbpc fold2 vdd sg13_lv_pmos w=33.25u l=0.25u ng=5 m=1
XMCASC1 mirror vbnc low1 vss sg13_lv_nmos w=36u l=0.5u ng=4 m=1
XMCASC2 out vbnc low2 vss sg13_lv_nmos w=36u l=0.5u ng=4 m=1
XMIRROR1 low1 mirror vss vss sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMIRROR2 low2 mirror vss vss sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XCOMP vdd out cap_cmim w=20u l=20u m=1
.ends
.subckt boostn vdd vss inp inn out vbp vbnb vbnc
XTAIL source vbp vdd vdd sg13_lv_pmos w=198u l=1u ng=9 m=1
XIN1 fold1 inp source vdd sg13_lv_pmos w=17u l=0.25u ng=2 m=1
XIN2 fold2 inn source vdd sg13_lv_pmos w=17u l=0.25u ng=2 m=1
XLOAD1 load load vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1
XLOAD2 out load vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1
XCASC1 load vbnc fold1 vss sg13_lv_nmos w=10u l=0.5u ng=1 m=1
XCASC2 out vbnc fold2 vss sg13_lv_nmos w=10u l=0.5u ng=1 m=1
XSINK1 fold1 vbnb vss vss sg13_lv_nmos w=30u l=0.5u ng=5 m=1
XSINK2 fold2 vbnb vss vss sg13_lv_nmos w=30u l=0.5u ng=5 m=1
XCOMP out vss cap_cmim w=14u l=14u m=1
.ends
"""


def flat_core():
    """The extracted shape: one flat subcircuit, one device a finger, every other one turned round."""
    lines = [".subckt ota_core vdd vss inp inn out iref vcmi"]
    for index, (path, model, nets) in enumerate(margins.devices(HIERARCHY)):
        drain, gate, source, bulk = nets
        if index % 2:
            drain, source = source, drain
        for finger in range(2):
            lines.append(f"X{index}_{finger} {drain} {gate} {source} {bulk} {model} w=2u l=0.5u")
    lines += ["X900 vss vss vss vss sg13_lv_nmos w=4u l=0.5u", "C0 xota_gate4 vss 1f", ".ends"]
    return "\n".join(lines) + "\n"


def test_hierarchy_is_flattened_with_schematic_paths():
    flat = {path: nets for path, _, nets in margins.devices(HIERARCHY)}
    assert flat["xota.xm4"] == ["out", "xota_gate4", "xota_fold2", "vdd"]
    assert flat["xota.xm10"] == ["xota_fold2", "vbp", "vdd", "vdd"]
    assert flat["xota.xboostp.xin2"] == ["xota_xboostp_fold2", "xota_fold2", "xota_xboostp_source", "vss"]
    assert flat["xota.xboostn.xcasc2"] == ["xota_gate6", "vbnc", "xota_xboostn_fold2", "vss"]
    assert flat["xbias.xmcm0"] == ["xbias_tailr", "vbn", "vss", "vss"]
    assert len(flat) == 2 + 11 + 11 + 9


def test_every_device_is_found_in_both_shapes():
    schematic = margins.find_devices(margins.devices(HIERARCHY))
    drawn = margins.find_devices(margins.devices(flat_core()))
    assert set(schematic) == set(drawn) == set(margins.SIGNAL) | set(margins.TRIODE)
    assert schematic["m4"] == ["xota.xm4"] and schematic["bias_mcm0"] == ["xbias.xmcm0"]
    assert all(len(paths) == 2 for paths in drawn.values())
    # the two sides of one booster are not taken for each other
    assert schematic["boostp_mirror1"] == ["xota.xboostp.xmirror1"]
    assert schematic["boostn_casc2"] == ["xota.xboostn.xcasc2"]
    assert margins.unknown_devices(margins.devices(HIERARCHY), schematic) == []
    assert margins.unknown_devices(margins.devices(flat_core()), drawn) == []


@pytest.mark.parametrize("text", [
    HIERARCHY.replace("XM8 casc6 mirror vss", "XM8 casc5 mirror vss"),   # no m8
    HIERARCHY.replace("XIN2 fold2 inn source vdd", "XIN2 fold2 inp source vdd"),   # no boostn_in2
    HIERARCHY.replace(".subckt ota_core", ".subckt ota_shell"),
    HIERARCHY.replace("xota vdd vss inp inn out vbn vbp vbpc vbnc vbnb ota", "xota vdd vss inp inn out ota"),
])
def test_a_core_that_lacks_a_device_fails(text):
    with pytest.raises(MeasureError):
        margins.find_devices(margins.devices(text))


def test_a_device_that_the_tables_do_not_know_is_listed():
    text = HIERARCHY.replace("XM7 casc5", "XM11 casc6 vbn vss vss sg13_lv_nmos w=1u l=1u\nXM7 casc5")
    flat = margins.devices(text)
    assert margins.unknown_devices(flat, margins.find_devices(flat)) == ["xota.xm11"]


def test_a_shorted_dummy_on_a_signal_net_is_left_out():
    dummies = ("X901 xota_fold1 xota_fold1 xota_fold1 vss sg13_lv_nmos w=4u l=0.25u\n"
               "X902 xota_fold2 vss xota_fold2 vss sg13_lv_nmos w=4u l=0.25u\n")
    flat = margins.devices(flat_core().replace(".ends", dummies + ".ends"))
    # drain, gate and source on one net: no current, left out; a gate elsewhere still counts
    assert margins.unknown_devices(flat, margins.find_devices(flat)) == ["x902"]


def test_deck_takes_the_worst_finger():
    found = margins.find_devices(margins.devices(flat_core()))
    text = margins.deck("header.spice", "cells.spice", 0.25, found)
    first, second = found["m4"]
    assert ".param offset=0.25 input_ac=0" in text
    assert (f"let m4 = 1000*(abs(@n.xdut.{first}.nsg13_lv_pmos[vds]) - "
            f"abs(@n.xdut.{first}.nsg13_lv_pmos[vdss]))") in text
    assert (f"let m4 = min(m4, 1000*(abs(@n.xdut.{second}.nsg13_lv_pmos[vds]) - "
            f"abs(@n.xdut.{second}.nsg13_lv_pmos[vdss])))") in text
    assert f"@n.xdut.{found['m8'][0]}.nsg13_lv_nmos[vdss]" in text
    assert 'echo "margin_boostp_mirror2 = $&boostp_mirror2"' in text
    assert 'echo "margin_m5 = $&m5"' in text


def test_figures_are_read_and_garbled_ones_fail():
    assert margins.read_figures("x\nmargin_m4 = 41.5\nlevel_error = 2e-05\n") == {
        "margin_m4": 41.5, "level_error": 2e-05}
    with pytest.raises(MeasureError):
        margins.read_figures("margin_m4 = nan%\n")


def test_end_margins_reads_every_device():
    log = "level_error = 2e-05\nmargin_m4 = 41.5\nmargin_m8 = -5.8\n"
    assert margins.end_margins(log, "lo", ["m4", "m8"]) == {"m4": 41.5, "m8": -5.8}


@pytest.mark.parametrize("log", [
    "level_error = 0.02\nmargin_m4 = 41.5\nmargin_m8 = 16.9\n",   # output off its level
    "margin_m4 = 41.5\nmargin_m8 = 16.9\n",                       # no level printed
    "level_error = 2e-05\nmargin_m4 = 41.5\n",                    # a device left out
    "level_error = 2e-05\nmargin_m4 = 41.5\nmargin_m8 = nan\n",
])
def test_end_margins_fails_on_a_bad_log(log):
    with pytest.raises(MeasureError):
        margins.end_margins(log, "lo", ["m4", "m8"])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    lo = [("m8", 16.9), ("m4", 576.2), ("m5", -18.1), ("boostn_in1", 328.9)]
    hi = [("m8", 17.1), ("m4", 12.4), ("m5", -18.1), ("boostn_in1", 208.7)]
    margins_by_end = {"lo": dict(lo[::order]), "hi": dict(hi[::order])}
    if order < 0:
        margins_by_end = dict(reversed(list(margins_by_end.items())))
    # m5 works in triode by design and is not judged
    assert margins.worst(margins_by_end, margins.SIGNAL) == (12.4, "m4", "hi")
    assert margins.worst(margins_by_end, margins.BOOSTER_INPUTS) == (208.7, "boostn_in1", "hi")


def test_worst_of_no_device_fails():
    with pytest.raises(MeasureError):
        margins.worst({"lo": {"m5": -18.1}}, margins.SIGNAL)


def test_triode_devices_have_reasons_and_are_not_judged():
    assert not set(margins.TRIODE) & set(margins.SIGNAL)
    assert all(reason for _, reason in margins.TRIODE.values())
    assert "m5" in margins.TRIODE and "bias_mcm0" in margins.TRIODE


def test_missing_inputs_fail(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert margins.main() == 2
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert margins.main() == 1


def test_main_prints_the_lowest_margin(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(HIERARCHY)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names = list(margins.SIGNAL) + list(margins.TRIODE)

    def fake_simulate(folder, name, text):
        value = {"margins_lo": 30.0, "margins_hi": 40.0}[name]
        lines = ["level_error = 1e-05"]
        for index, device in enumerate(names):
            lines.append(f"margin_{device} = {value + index}")
        if name == "margins_hi":
            lines[names.index("m10") + 1] = "margin_m10 = 21.5"
            lines[names.index("m5") + 1] = "margin_m5 = -60"
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(margins, "simulate", fake_simulate)
    assert margins.main() == 0
    printed = margins.read_figures(capsys.readouterr().out)
    assert printed["margin_min_mv"] == 21.5
    assert printed["margin_m10_hi_mv"] == 21.5 and printed["margin_m5_hi_mv"] == -60
    assert printed["boost_input_margin_mv"] == 30.0 + names.index("boostn_in1")
    assert not any(math.isnan(value) for value in printed.values())
