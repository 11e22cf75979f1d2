from pathlib import Path

import klayout.db as db
import pytest

from conftest import built_view
from timingstrip import ROOT, cells, rails

COMMITTED = sorted((ROOT / "lef").glob("*.lef"))


@pytest.mark.parametrize("name", cells.CELLS)
def test_built_gds_rails(built, table, name):
    assert rails.check_gds(built(f"{name}.gds"), name, table) == []


@pytest.mark.parametrize("name", cells.CELLS)
def test_built_lef_rails(built, table, name):
    assert rails.check_lef(built(f"{name}.lef").read_text(), table, name) == []


def test_every_cell_has_a_committed_lef():
    assert sorted(p.stem for p in COMMITTED) == sorted(cells.CELLS)


@pytest.mark.parametrize("path", COMMITTED, ids=lambda p: p.name)
def test_committed_lef_rails(table, path):
    assert rails.check_lef(path.read_text(), table, path.name) == []


def _swap_labels(source, target, table):
    layout = db.Layout()
    layout.read(str(source))
    index = layout.find_layer(*table.layer("met1_label"))
    for cell in layout.each_cell():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                swapped = {"VGND": "VPWR", "VPWR": "VGND"}.get(shape.text_string, shape.text_string)
                shape.text_string = swapped
    layout.write(str(target))


def test_swapped_gds_rails_fail(built, table, tmp_path):
    _swap_labels(built("decap_2h.gds"), tmp_path / "decap_2h.gds", table)
    problems = rails.check_gds(tmp_path / "decap_2h.gds", "decap_2h", table)
    assert len(problems) == 3


def test_swapped_lef_rails_fail(built, table):
    text = built("fill_2h.lef").read_text()
    swapped = text.replace("VGND", "@").replace("VPWR", "VGND").replace("@", "VPWR")
    assert len(rails.check_lef(swapped, table, "swapped")) == 3


def test_rail_moved_off_edge_fails(table):
    text = (ROOT / "tests/cases/rails/short_rail.lef").read_text()
    problems = rails.check_lef(text, table, "short_rail.lef")
    assert problems == ["short_rail.lef: rail at y = 5.440 is no pin, not VGND"]


def test_missing_gds_fails(table, tmp_path):
    with pytest.raises(rails.RailError):
        rails.check_gds(tmp_path / "none.gds", "none", table)


def test_missing_drawn_cell_names_its_file(tmp_path):
    (tmp_path / "gds").mkdir()
    with pytest.raises(pytest.fail.Exception, match=r"gds/nocell\.gds is missing"):
        built_view("nocell.gds", tmp_path)
    with pytest.raises(pytest.fail.Exception, match=r"lef/nocell\.lef is missing"):
        built_view("nocell.lef", tmp_path)


def test_wrong_cell_fails(built, table):
    with pytest.raises(rails.RailError):
        rails.check_gds(built("fill_2h.gds"), "tap_2h", table)


def test_garbled_lef_fails(table):
    text = (ROOT / "tests/cases/rails/garbled.lef").read_text()
    with pytest.raises(rails.RailError):
        rails.check_lef(text, table, "garbled.lef")


def test_empty_lef_fails(table):
    with pytest.raises(rails.RailError):
        rails.check_lef("", table, "empty")
