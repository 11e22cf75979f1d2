import pytest

from timingstrip import cells, rules


@pytest.fixture(scope="session")
def table():
    return rules.load()


@pytest.fixture(scope="session")
def built(tmp_path_factory, table):
    """Every cell drawn afresh, with its LEF, into one folder for the session."""
    from timingstrip import lef

    folder = tmp_path_factory.mktemp("built")
    cells.draw_all(rules.TABLE, cells.CELLS, folder)
    for name in cells.CELLS:
        text = lef.cell_abstract(table, folder / f"{name}.gds", name)
        (folder / f"{name}.lef").write_text(text)
    return folder
