from pathlib import Path

import pytest

from timingstrip.characterize import CharacterizeError, faultrun

CASES = Path(__file__).parent / "cases" / "faultrun"


def test_caught_at_ss_and_passing_at_tt():
    rows = faultrun.verdicts(CASES / "caught")
    assert [(corner, met) for corner, _, _, met in rows] == [("tt_027C_1v80", True), ("ss_125C_1v60", True)]
    assert faultrun.main([str(CASES / "caught")]) == 0


def test_a_fault_that_also_fails_tt_is_not_enough():
    rows = faultrun.verdicts(CASES / "tt_fails")
    assert [met for *_, met in rows] == [False, True]
    assert faultrun.main([str(CASES / "tt_fails")]) == 1


def test_passing_corners_swapped_fail():
    rows = faultrun.verdicts(CASES / "caught", passes="ss_125C_1v60", fails="tt_027C_1v80")
    assert [met for *_, met in rows] == [False, False]


@pytest.mark.parametrize("case, message", [("garbled", "not a number"), ("half", "run.log"), ("none", "run.log")])
def test_garbled_or_missing_run_fails(case, message):
    with pytest.raises(CharacterizeError, match=message):
        faultrun.verdicts(CASES / case)
    assert faultrun.main([str(CASES / case)]) == 1


def test_a_level_that_is_no_verdict_fails(tmp_path):
    for corner, value in (("tt_027C_1v80", "0.5"), ("ss_125C_1v60", "0")):
        folder = tmp_path / "spec" / "edff_detect" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"edff_detect\nerr_window_end = {value}\n")
    with pytest.raises(CharacterizeError, match="is 0.5, not 0 or 1"):
        faultrun.verdicts(tmp_path)


# reads the fault run that signoff has just made; make test runs it after signoff
@pytest.mark.after_signoff
def test_slow_shadow_fault_run():
    rows = faultrun.verdicts(faultrun.RUN)
    assert all(met for *_, met in rows), rows
