import pytest

from timingstrip import ROOT, rules

BUILD = ROOT / "build"


@pytest.fixture(scope="session")
def table():
    return rules.load()


def built_view(name, build=BUILD):
    """A view that make drew before pytest, by its file name: build/lef for a LEF, else build/gds."""
    path = build / ("lef" if name.endswith(".lef") else "gds") / name
    if not path.is_file():
        pytest.fail(f"{path} is missing; make test draws every cell before pytest, and make gds lef draws them alone")
    return path


@pytest.fixture(scope="session")
def built():
    return built_view
