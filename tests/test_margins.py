import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import margins  # noqa: E402
from measure import MeasureError  # noqa: E402

# the schematic's shape: ota_core holds the ota, which holds both boosters
HIERARCHY = """.subckt ota_core vdd vss inp inn out iref vcmi
xota vdd vss inp inn out vbp ota
.ends
.subckt ota vdd vss inp inn out vbp
XM4 out gate4 fold2 vdd sg13_lv_pmos w=80u l=0.25u ng=8
XM6 out gate6 casc6 vss sg13_lv_nmos w=55u l=0.5u ng=5
XM8 casc6 mirror vss vss sg13_lv_nmos w=108u l=1.2u ng=9
XM10 fold2 vbp vdd vdd sg13_lv_pmos w=506u
+ l=1u ng=23
xboostn vdd vss casc5 casc6 gate6 boostn
xboostp vdd vss fold1 fold2 gate4 boostp
.ends
.subckt boostn vdd vss inp inn out
XIN1 fold1 inp source vdd sg13_lv_pmos w=8u l=0.25u
XIN2 fold2 inn source vdd sg13_lv_pmos w=8u l=0.25u
.ends
.subckt boostp vdd vss inp inn out
XIN1 fold1 inp source vss sg13_lv_nmos w=9u l=0.25u
XIN2 fold2 inn source vss sg13_lv_nmos w=9u l=0.25u
.ends
"""

# the extracted shape: one flat subcircuit, a device a finger, fingers turned either way
FLAT = """.subckt ota_core vdd vss inp inn out iref vcmi
X0 xota_fold2 xota_gate4 out vdd sg13_lv_pmos w=10u l=0.25u
X1 out xota_gate4 xota_fold2 vdd sg13_lv_pmos w=10u l=0.25u
X2 xota_casc6 xota_gate6 out vss sg13_lv_nmos w=11u l=0.5u
X3 xota_casc6 xota_mirror vss vss sg13_lv_nmos w=12u l=1.2u
X4 vdd vbp xota_fold2 vdd sg13_lv_pmos w=22u l=1u
X5 xota_xboostn_fold1 xota_casc5 xota_xboostn_source vdd sg13_lv_pmos w=4u l=0.25u
X6 xota_xboostn_source xota_casc6 xota_xboostn_fold2 vdd sg13_lv_pmos w=4u l=0.25u
X7 xota_xboostp_fold1 xota_fold1 xota_xboostp_source vss sg13_lv_nmos w=4.5u l=0.25u
X8 xota_xboostp_fold2 xota_fold2 xota_xboostp_source vss sg13_lv_nmos w=4.5u l=0.25u
C0 xota_gate4 vss 1f
.ends
"""


def test_hierarchy_is_flattened_with_schematic_paths():
    flat = {path: nets for path, _, nets in margins.devices(HIERARCHY)}
    assert flat["xota.xm4"] == ["out", "xota_gate4", "xota_fold2", "vdd"]
    assert flat["xota.xm10"] == ["xota_fold2", "vbp", "vdd", "vdd"]
    assert flat["xota.xboostp.xin2"] == ["xota_xboostp_fold2", "xota_fold2", "xota_xboostp_source", "vss"]
    assert len(flat) == 8


def test_roles_are_the_same_devices_in_both_shapes():
    schematic = margins.role_devices(margins.devices(HIERARCHY))
    drawn = margins.role_devices(margins.devices(FLAT))
    assert schematic["m4"] == ["xota.xm4"] and drawn["m4"] == ["x0", "x1"]
    assert schematic["boostn_in2"] == ["xota.xboostn.xin2"] and drawn["boostn_in2"] == ["x6"]
    assert drawn["m6"] == ["x2"] and drawn["m10"] == ["x4"] and drawn["boostp_in1"] == ["x7"]
    # the two inputs of one booster are not taken for each other
    assert drawn["boostp_in1"] != drawn["boostp_in2"]


@pytest.mark.parametrize("text", [
    FLAT.replace("X3 xota_casc6 xota_mirror vss", "X3 xota_casc5 xota_mirror vss"),   # no m8
    FLAT.replace(".subckt ota_core", ".subckt ota_shell"),
    HIERARCHY.replace("xota vdd vss inp inn out vbp ota", "xota vdd vss inp inn out ota"),
])
def test_a_core_that_lacks_a_role_fails(text):
    with pytest.raises(MeasureError):
        margins.role_devices(margins.devices(text))


def test_deck_takes_the_worst_finger():
    roles = margins.role_devices(margins.devices(FLAT))
    text = margins.deck("header.spice", "cells.spice", 0.25, roles)
    assert ".param offset=0.25 input_ac=0" in text
    assert "let m4 = 1000*(abs(@n.xdut.x0.nsg13_lv_pmos[vds]) - abs(@n.xdut.x0.nsg13_lv_pmos[vdss]))" in text
    assert "let m4 = min(m4, 1000*(abs(@n.xdut.x1.nsg13_lv_pmos[vds]) - abs(@n.xdut.x1.nsg13_lv_pmos[vdss])))" in text
    assert "@n.xdut.x2.nsg13_lv_nmos[vdss]" in text
    assert 'echo "margin_boostp_in2 = $&boostp_in2"' in text


def test_figures_are_read_and_garbled_ones_fail():
    assert margins.read_figures("x\nmargin_m4 = 41.5\nlevel_error = 2e-05\n") == {
        "margin_m4": 41.5, "level_error": 2e-05}
    with pytest.raises(MeasureError):
        margins.read_figures("margin_m4 = nan%\n")


def test_missing_inputs_fail(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert margins.main() == 2
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert margins.main() == 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_booster_input_in_either_order(order):
    printed = [("margin_m8_lo_mv", -5.8), ("margin_boostn_in1_hi_mv", 208.7),
               ("margin_boostp_in2_lo_mv", 182.2), ("margin_boostp_in1_hi_mv", 190.0)]
    assert margins.worst_booster_input(dict(printed[::order])) == 182.2


def test_no_booster_input_fails():
    with pytest.raises(MeasureError):
        margins.worst_booster_input({"margin_m8_lo_mv": 16.9})
