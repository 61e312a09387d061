"""Tests of the logic's layout plot (benches/plot_layout.py) on the typed-in DEF and LEF of
tests/cases/layout/: the outlines' known places and sizes (an upright, a flipped and a turned cell,
in DEF units of 1/1000 um), the kinds, and the inputs that must fail; the PNG's text fields, read
back by the datasheet's reader."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import datasheet as ds  # noqa: E402
import plot_layout as pl  # noqa: E402

CASES = ROOT / "tests" / "cases" / "layout"
DEF = (CASES / "tiny.def").read_text()
LEF = (CASES / "tiny.lef").read_text()


def rects():
    return pl.outlines(pl.parse_def(DEF), pl.read_lef_sizes([LEF]))


def test_known_outlines_in_microns():
    got = {(k, round(x, 6), round(y, 6), round(w, 6), round(h, 6)) for k, x, y, w, h in rects()}
    assert got == {
        ("seq", 0.54, 0.54, 1.08, 0.27),
        ("logic", 1.62, 0.81, 0.162, 0.27),      # FS: flipped, not turned
        ("clock", 2.0, 1.0, 0.27, 0.324),        # E: turned, width and height swap
        ("buffer", 2.5, 1.5, 0.324, 0.27),
        ("fill", 3.0, 0.54, 0.054, 0.27),
    }


def test_die_and_units():
    lay = pl.parse_def(DEF)
    assert lay["units"] == 1000
    assert lay["die"] == (0.0, 0.0, 4.0, 3.0)
    assert len(lay["cells"]) == 5


def edited(old, new):
    assert old in DEF
    return DEF.replace(old, new, 1)


@pytest.mark.parametrize("text, why", [
    (edited("UNITS DISTANCE MICRONS 1000 ;", ""), "no UNITS"),
    (edited("DIEAREA ( 0 0 ) ( 4000 3000 ) ;", ""), "no two-corner DIEAREA"),
    (edited("COMPONENTS 5 ;", "COMPONENTS 6 ;"), "announces 6 components and lists 5"),
    (edited("+ PLACED ( 2500 1500 ) N", "+ SOURCE TIMING"), "hold5 .* is not placed"),
    (edited("+ PLACED ( 540 540 ) N", "+ PLACED ( 540 540 N"), "placement not read"),
    (edited("( 1620 810 ) FS", "( 1620 810 ) XX"), "orientation"),
    (edited("END COMPONENTS", ""), "no COMPONENTS section"),
])
def test_broken_defs_fail(text, why):
    with pytest.raises(pl.LayoutError, match=why):
        pl.parse_def(text)


def test_cell_without_a_size_fails():
    with pytest.raises(pl.LayoutError, match="no LEF gives the size of INVx1_TEST"):
        pl.outlines(pl.parse_def(DEF), pl.read_lef_sizes([LEF.replace("INVx1_TEST", "INVx2_TEST")]))


def test_macro_without_size_fails():
    with pytest.raises(pl.LayoutError, match="BUFx2_TEST has no SIZE"):
        pl.read_lef_sizes([LEF.replace("  SIZE 0.324 BY 0.27 ;\n", "")])


def test_plot_carries_its_run_and_def(tmp_path):
    run = tmp_path / "flow"
    (run / pl.DEF_PATH).parent.mkdir(parents=True)
    (run / pl.DEF_PATH).write_text(DEF)
    out = tmp_path / "layout.png"
    res = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_layout.py"), str(run), str(out),
                          "--run-name", "test run 7", "--lef", str(CASES / "tiny.lef")],
                         capture_output=True, text=True, timeout=120)
    assert res.returncode == 0, res.stderr
    meta = ds.png_text(out)
    assert meta["Source"] == "test run 7"
    assert meta["Software"] == pl.SOFTWARE
    assert meta["DEF-SHA256"] == pl.sha256(run / pl.DEF_PATH)
    assert "seq 1" in res.stdout and "clock 1" in res.stdout


def test_missing_def_fails(tmp_path):
    res = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_layout.py"), str(tmp_path),
                          str(tmp_path / "x.png"), "--run-name", "r", "--lef", str(CASES / "tiny.lef")],
                         capture_output=True, text=True, timeout=120)
    assert res.returncode == 1
    assert "6_final.def" in res.stderr
    assert not (tmp_path / "x.png").exists()


def test_png_reader_fails_on_a_cut_file(tmp_path):
    bad = tmp_path / "cut.png"
    bad.write_bytes(b"\x89PNG\r\n\x1a\n" + b"\x00\x00\x00\x0dIHDR")
    with pytest.raises(ds.DatasheetError, match="cut short"):
        ds.png_text(bad)
    notpng = tmp_path / "no.png"
    notpng.write_bytes(b"GIF89a")
    with pytest.raises(ds.DatasheetError, match="not a PNG"):
        ds.png_text(notpng)
