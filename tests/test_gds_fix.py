import os
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "gds_fix.py")

sys.path.insert(0, os.path.dirname(SCRIPT))
from gds_fix import EXTBLOCK, NSD, POLY, POLYRES, PSD, SALBLOCK  # noqa: E402


# TINY LAYOUTS

def resistor(layout, name):
    """A 1 um wide poly resistor as Magic writes it: heads on poly, body on POLYRES."""
    cell = layout.create_cell(name)
    shapes = lambda layer: cell.shapes(layout.layer(*layer))
    shapes(POLY).insert(db.Box(-500, 2500, 500, 2930))
    shapes(POLY).insert(db.Box(-500, -2930, 500, -2500))
    shapes(POLYRES).insert(db.Box(-500, -2500, 500, 2500))
    shapes(SALBLOCK).insert(db.Box(-700, -2500, 700, 2500))
    shapes(PSD).insert(db.Box(-680, -3110, 680, 3110))
    return cell


def write_block(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for offset, name in ((0, "rppd_A1"), (10000, "rhigh_B2")):
        unit = resistor(layout, name)
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(offset, 0)))
    top.shapes(layout.layer(*POLY)).insert(db.Box(20000, 0, 30000, 500))
    layout.write(str(path))


def marker(path, layer, box):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
    return region & db.Region(box)


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


# TESTS

@pytest.fixture
def block(tmp_path):
    path = tmp_path / "block.gds"
    write_block(path)
    assert run(path).returncode == 0
    return path


def test_rppd_gets_extblock_only(block):
    ext = marker(block, EXTBLOCK, db.Box(-2000, -4000, 2000, 4000))
    assert ext.bbox() == db.Box(-680, -3110, 680, 3110)
    assert marker(block, NSD, db.Box(-2000, -4000, 2000, 4000)).is_empty()


def test_rhigh_gets_extblock_and_nsd_like_its_psd(block):
    window = db.Box(8000, -4000, 12000, 4000)
    psd = marker(block, PSD, window)
    assert not psd.is_empty()
    assert (marker(block, EXTBLOCK, window) ^ psd).is_empty()
    assert (marker(block, NSD, window) ^ psd).is_empty()


def test_poly_wire_gets_nothing(block):
    window = db.Box(19000, -1000, 31000, 1500)
    assert marker(block, EXTBLOCK, window).is_empty()
    assert marker(block, NSD, window).is_empty()


def test_second_run_adds_nothing(block):
    before = block.read_bytes()
    assert run(block).returncode == 0
    assert marker(block, EXTBLOCK, db.Box(-2000, -4000, 32000, 4000)).count() == 2
    assert len(block.read_bytes()) == len(before)


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.gds").returncode != 0


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_text("not a layout\n")
    assert run(path).returncode != 0
