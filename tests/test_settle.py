from pathlib import Path

import pytest

from timingstrip.characterize import CharacterizeError, settle

CASES = Path(__file__).parent / "cases" / "settle"


def test_configuration_matches_every_module():
    assert settle.mismatches() == []
    steps = settle.step_times(settle.CONFIG)
    assert steps["shd_buf_x8"] == 3.0 and steps["hdr_rcv_x2"] == 5.0 and steps["edff_x1"] == 2.5
    assert steps["lineload_x1"] == 1.0


@pytest.mark.parametrize("case", ["differs", "shorter"])
def test_step_just_off_the_settling_time_fails(case):
    assert settle.mismatches(CASES / f"{case}.toml") == [
        f"shd_buf_x8: step_ns = {3.001 if case == 'differs' else 2.999:g} against SETTLE_NS = 3"]


def test_missing_step_fails():
    assert settle.mismatches(CASES / "missing.toml") == ["hdr_rcv_x2: SETTLE_NS = 5 and no step_ns"]


def test_library_step_reaches_cells_without_their_own():
    found = settle.mismatches(CASES / "library_default.toml")
    assert found == [f"{name}: step_ns = 5 for a cell without SETTLE_NS" for name in ("decap_2h", "fill_2h", "tap_2h")]


@pytest.mark.parametrize("case", ["garbled", "text_step", "absent"])
def test_unreadable_configuration_fails(case):
    with pytest.raises(CharacterizeError):
        settle.mismatches(CASES / f"{case}.toml")
