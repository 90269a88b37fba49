import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "latchup.py"

spec = importlib.util.spec_from_file_location("latchup", SCRIPT)
latchup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(latchup)


def write_gds(path, shapes):
    """shapes: (layer, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sample")
    for layer, x0, y0, x1, y1 in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def ptap(x0, y0, x1, y1):
    return [(latchup.ACTIV, x0, y0, x1, y1), (latchup.PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


def nplus(x0, y0, x1, y1):
    return [(latchup.ACTIV, x0, y0, x1, y1)]


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def worst(path):
    layout, top = latchup.load(path)
    distance, _ = latchup.worst_distance(*latchup.areas(layout, top), layout.dbu)
    return distance


# known answers
def test_far_end_of_a_strip(tmp_path):
    gds = write_gds(tmp_path / "strip.gds", ptap(0, 0, 0.5, 1) + nplus(1.0, 0, 15.5, 1))
    assert worst(gds) == pytest.approx(15.0, abs=0.03)


def test_diagonal_corner(tmp_path):
    gds = write_gds(tmp_path / "corner.gds", ptap(0, 0, 1, 1) + nplus(7, 9, 10, 13))
    assert worst(gds) == pytest.approx(math.hypot(9, 12), abs=0.03)


def test_strip_touching_the_grown_tie_at_one_end_fails(tmp_path):
    # one end 0.5 um from the tie, the other 22 um: the kit's deck passes this, the rule does not
    gds = write_gds(tmp_path / "long.gds", ptap(0, 0, 0.5, 1) + nplus(1.0, 0, 22.5, 1))
    result = run(gds)
    assert result.returncode == 1
    assert "worst 22.0" in result.stdout and "fail" in result.stdout


def test_inside_the_limit_passes(tmp_path):
    gds = write_gds(tmp_path / "short.gds", ptap(0, 0, 0.5, 1) + nplus(1.0, 0, 19.5, 1))
    result = run(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "worst 19.0" in result.stdout


def test_nearest_tie_counts_not_the_first(tmp_path):
    near, far = ptap(0, 0, 0.5, 1), ptap(40, 0, 40.5, 1)
    area = nplus(1.0, 0, 13.5, 1)
    for order in (near + far + area, far + area + near):
        assert worst(write_gds(tmp_path / "two.gds", order)) == pytest.approx(13.0, abs=0.03)


def test_worst_area_is_taken_in_either_order(tmp_path):
    tie = ptap(0, 0, 0.5, 1)
    close, distant = nplus(1.0, 3, 12.5, 4), nplus(1.0, -4, 17.5, -3)
    for order in (tie + close + distant, tie + distant + close):
        distance = worst(write_gds(tmp_path / "areas.gds", order))
        assert distance == pytest.approx(math.hypot(17.0, 4.0), abs=0.03)


# what is not N+ outside an NWell
def test_ntap_in_nwell_and_ptap_are_not_measured(tmp_path):
    shapes = ptap(0, 0, 0.5, 1) + nplus(30, 0, 31, 1) + [(latchup.NWELL, 29, -1, 32, 2)]
    assert worst(write_gds(tmp_path / "well.gds", shapes)) is None


def test_n_plus_without_any_tie_fails(tmp_path):
    gds = write_gds(tmp_path / "bare.gds", nplus(0, 0, 1, 1))
    result = run(gds)
    assert result.returncode == 1 and "no substrate tie" in result.stdout


# inputs that must fail
def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 1 and "missing" in result.stderr


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file")
    result = run(garbled)
    assert result.returncode == 1 and "unreadable" in result.stderr


def test_one_failing_cell_fails_the_run(tmp_path):
    good = write_gds(tmp_path / "good.gds", ptap(0, 0, 0.5, 1) + nplus(1.0, 0, 5, 1))
    result = run(good, tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "sample: worst 4.50" in result.stdout


def test_no_arguments_is_an_error():
    assert run().returncode == 2


# the planted fault: a tie strip left out of a copy of a layout script
PATCH = ROOT / "tests" / "faults" / "layout_tie_strip_missing.patch"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def draw(script, gds):
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script), str(gds)],
                            cwd=gds.parent, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    assert gds.is_file(), result.stdout[-2000:] + result.stderr[-2000:]


def test_planted_missing_tie_strip_is_caught(tmp_path):
    patched = re.search(r"^\+\+\+ b/(layout/\S+\.tcl)$", PATCH.read_text(), re.MULTILINE).group(1)
    for name in ("clean", "patched"):
        shutil.copytree(ROOT / "layout", tmp_path / name / "layout")
    subprocess.run(["git", "apply", str(PATCH)], cwd=tmp_path / "patched", check=True)

    verdicts = {}
    for name in ("clean", "patched"):
        gds = tmp_path / name / "cell.gds"
        draw(tmp_path / name / patched, gds)
        verdicts[name] = run(gds)
    assert verdicts["clean"].returncode == 0, verdicts["clean"].stdout
    assert verdicts["patched"].returncode == 1
    assert "fail" in verdicts["patched"].stdout
