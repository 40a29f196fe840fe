# ============================================================================
# test_flow_plot.py
# Tests of the routed block picture
# ============================================================================

import os
import pathlib
import struct
import subprocess

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "flow" / "plot_routed.py"

# The picture needs KLayout's Python module, which the machine's own interpreter
# ($PYTHON_EXE) carries and the project's test environment does not. Without it
# these tests fail rather than skip.
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "")


def test_klayout_python_present():
    assert KLAYOUT_PYTHON, "PYTHON_EXE is not set"
    found = subprocess.run([KLAYOUT_PYTHON, "-c", "import klayout.lay"], capture_output=True)
    assert found.returncode == 0, "PYTHON_EXE has no klayout module"

# a 40 x 10 um box on Metal1 (8/0)
MAKE_GDS = """
import sys, klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("block")
top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 40, 10))
layout.write(sys.argv[1])
"""


def png_size(path):
    data = pathlib.Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def run_plot(*args):
    return subprocess.run([KLAYOUT_PYTHON, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_picture_keeps_aspect(tmp_path):
    gds = tmp_path / "block.gds"
    subprocess.run([KLAYOUT_PYTHON, "-c", MAKE_GDS, str(gds)], check=True)
    png = tmp_path / "block.png"
    result = run_plot(gds, png, "--width", 600)
    assert result.returncode == 0, result.stderr
    assert png_size(png) == (600, 150)


def test_missing_gds_fails(tmp_path):
    result = run_plot(tmp_path / "none.gds", tmp_path / "none.png")
    assert result.returncode != 0
    assert not (tmp_path / "none.png").exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a stream file\n")
    result = run_plot(gds, tmp_path / "garbled.png")
    assert result.returncode != 0
    assert not (tmp_path / "garbled.png").exists()
