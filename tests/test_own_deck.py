import klayout.db as db
import pytest

from timingstrip import cells, ruletest


def _markers(gds, cell, folder):
    report = folder / f"{cell}.xml"
    ruletest.run_deck("own", gds, report, cell)
    return ruletest.read_report(report, top=cell)[1]


@pytest.mark.parametrize("name", cells.CELLS)
def test_cells_clean_in_own_deck(built, tmp_path, name):
    assert _markers(built(f"{name}.gds"), name, tmp_path) == []


def test_nsdm_pulled_in_is_flagged(built, table, tmp_path):
    layout = db.Layout()
    layout.read(str(built("decap_2h.gds")))
    cell = layout.cell("decap_2h")
    index = layout.find_layer(*table.layer("nsdm"))
    region = db.Region(cell.shapes(index)).sized(0, -5, 2)
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)
    layout.write(str(tmp_path / "decap_2h.gds"))
    found = {marker.category for marker in _markers(tmp_path / "decap_2h.gds", "decap_2h", tmp_path)}
    assert "nsd.5a" in found
