import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))
import schgen  # noqa: E402

LEAVES = ["ota", "boostn", "boostp", "bias", "tgate", "caps", "clkgen"]


def test_parses_devices_and_reasons():
    cell, ports, directions, devices = schgen.parse(
        ".subckt inv a y vdd vss\n* pins: a=in y=out\n"
        "XMN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; pull-down\n"
        "XMP y a vdd vdd sg13_lv_pmos\n+ w=2u l=0.13u ng=1 m=1 ; twice the n width\n"
        "XC1 y vss cparasitic c=2f\n.ends\n")
    assert (cell, ports) == ("inv", ["a", "y", "vdd", "vss"])
    assert directions == {"a": "in", "y": "out"}
    assert [device[0] for device in devices] == ["MN", "MP", "C1"]
    assert devices[1][2] == ["y", "a", "vdd", "vdd"]
    assert ("w", "2u") in devices[1][4]
    assert devices[1][5] == "twice the n width"


@pytest.mark.parametrize("text", [
    "XMN y a vss vss sg13_lv_nmos w=1u\n",
    ".subckt inv a y\nXMN y a vss sg13_lv_nmos w=1u\n.ends\n",
    ".subckt inv a y\nXR1 y a rppd w=1u\n.ends\n",
    ".subckt inv a y\n* pins: a=up\n.ends\n",
    ".subckt inv a y\n* pins: z=in\n.ends\n",
    ".subckt inv a y\nR1 y a 1k\n.ends\n",
])
def test_refuses_what_it_cannot_draw(text):
    with pytest.raises(ValueError):
        schgen.parse(text)


@pytest.mark.parametrize("leaf", LEAVES)
def test_committed_schematics_are_current(leaf, tmp_path):
    for other in LEAVES:
        (tmp_path / f"{other}.cir").write_text((ROOT / "xschem" / f"{other}.cir").read_text())
    source = ROOT / "xschem" / f"{leaf}.cir"
    copy = tmp_path / source.name
    schgen.main([copy])
    for suffix in (".sch", ".sym"):
        assert copy.with_suffix(suffix).read_text() == source.with_suffix(suffix).read_text()


@pytest.mark.parametrize("leaf", LEAVES)
def test_netlist_has_every_device_of_the_source(leaf):
    netlist = ROOT / "build" / "xschem" / f"{leaf}.spice"
    assert netlist.is_file(), "run make netlists first"
    _, ports, _, devices = schgen.parse((ROOT / "xschem" / f"{leaf}.cir").read_text(), ROOT / "xschem")
    text = netlist.read_text().splitlines()
    start = next(index for index, line in enumerate(text) if line.split()[:2] == [".subckt", leaf])
    end = next(index for index in range(start, len(text)) if text[index].startswith(".ends"))
    lines = [line.split() for line in text[start + 1:end] if line and not line.startswith(("*", "."))]
    drawn = {words[0]: words[1:] for words in lines}
    assert text[start].split()[2:] == ports
    assert len(drawn) == len(devices)
    for name, model, nets, _, params, _ in devices:
        words = drawn["X" + name]
        assert words[:len(nets)] == nets
        assert words[len(nets)] == model
        expected = {key.lower(): value for key, value in params}
        if model in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"):
            expected.setdefault("m", "1")
        assert {key.lower(): value for key, value in (w.split("=") for w in words[len(nets) + 1:])} \
            == expected


def test_leaf_instance_takes_the_pins_of_its_source(tmp_path):
    (tmp_path / "inv.cir").write_text(".subckt inv a y vdd vss\n* pins: a=in y=out\n.ends\n")
    _, _, _, devices = schgen.parse(".subckt buf a y vdd vss\nxfirst a mid vdd vss inv\n.ends\n", tmp_path)
    name, model, nets, (symbol, pins), _, _ = devices[0]
    assert (name, model, symbol) == ("first", "inv", "inv.sym")
    assert nets == ["a", "mid", "vdd", "vss"]
    assert pins == [(-80, 0), (80, 0), (-80, 20), (-80, 40)]
    with pytest.raises(ValueError):
        schgen.parse(".subckt buf a y vdd vss\nxfirst a mid vdd inv\n.ends\n", tmp_path)
