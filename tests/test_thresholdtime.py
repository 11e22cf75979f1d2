from pathlib import Path

import numpy as np
import pytest

from timingstrip.characterize import CharacterizeError, thresholdtime

CASES = Path(__file__).parent / "cases"
LINE = CASES / "thresholdtime" / "line.txt"
# the line of line.txt: up from 1 to 2 ns, down from 3 to 4 ns, 1.8 V high
MEASURED = {"t_rise": 1.0e-9, "t_fall": 3.0e-9, "chain_rise_ns": 0.5, "chain_fall_ns": 0.25}


def test_crossing_interpolates_each_sense():
    time, line = thresholdtime.read_waves(LINE)
    assert thresholdtime.crossing(time, line, 0.45, True, 0) == pytest.approx(1.25e-9)
    assert thresholdtime.crossing(time, line, 0.45, False, 0) == pytest.approx(3.75e-9)


def test_crossing_just_inside_and_past_the_swing():
    time, line = thresholdtime.read_waves(LINE)
    assert thresholdtime.crossing(time, line, 1.799, True, 0) == pytest.approx(1.99944e-9, rel=1e-5)
    with pytest.raises(CharacterizeError, match="never crosses"):
        thresholdtime.crossing(time, line, 1.801, True, 0)


def test_crossing_only_after_the_given_time():
    time, line = thresholdtime.read_waves(LINE)
    with pytest.raises(CharacterizeError, match="never crosses"):
        thresholdtime.crossing(time, line, 0.9, True, 1.6e-9)


def test_figures_per_edge_and_in_both_orders_of_threshold():
    time, line = thresholdtime.read_waves(LINE)
    found = thresholdtime.figures(MEASURED, time, line, 0.36, 1.44)
    assert found["shd_to_vm_rise_ns"] == pytest.approx(0.2)
    assert found["shd_to_vm_fall_ns"] == pytest.approx(0.2)
    assert found["to_vm_ratio_rise"] == pytest.approx(0.4)
    assert found["to_vm_ratio_fall"] == pytest.approx(0.8)

    # the thresholds exchanged move both delays the other way
    swapped = thresholdtime.figures(MEASURED, time, line, 1.44, 0.36)
    assert swapped["shd_to_vm_rise_ns"] == pytest.approx(0.8)
    assert swapped["shd_to_vm_fall_ns"] == pytest.approx(0.8)


def test_chain_delay_must_be_positive():
    time, line = thresholdtime.read_waves(LINE)
    with pytest.raises(CharacterizeError, match="chain"):
        thresholdtime.figures(dict(MEASURED, chain_fall_ns=0.0), time, line, 0.36, 1.44)


def test_corner_thresholds_at_their_own_temperature():
    run, rise, fall = thresholdtime.corner_thresholds(CASES / "hdr_thresholds.toml", "tt_027C_1v80", 27.0)
    assert (run, rise, fall) == ("the test's threshold run", 0.61, 1.1)
    with pytest.raises(CharacterizeError, match="not at 125"):
        thresholdtime.corner_thresholds(CASES / "hdr_thresholds.toml", "tt_027C_1v80", 125.0)
    with pytest.raises(CharacterizeError, match="no thresholds at ss_125C_1v60"):
        thresholdtime.corner_thresholds(CASES / "hdr_thresholds.toml", "ss_125C_1v60", 125.0)
    with pytest.raises(CharacterizeError):
        thresholdtime.corner_thresholds(CASES / "thresholdtime" / "absent.toml", "tt_027C_1v80", 27.0)


def test_committed_thresholds_cover_the_ci_corners():
    from timingstrip import spice

    for name, corner in spice.CORNERS.items():
        _, rise, fall = thresholdtime.corner_thresholds(thresholdtime.THRESHOLDS, name, corner.temp)
        assert 0 < rise < fall < corner.vdd


@pytest.mark.parametrize("case", ["three_columns", "garbled", "absent"])
def test_unreadable_waveform_fails(case):
    with pytest.raises(CharacterizeError):
        thresholdtime.read_waves(CASES / "thresholdtime" / f"{case}.txt")


def test_main_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(CharacterizeError, match="SIGNOFF_"):
        thresholdtime.main()


def test_main_with_a_missing_log_fails(monkeypatch, tmp_path):
    (tmp_path / "line.txt").write_text(LINE.read_text())
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_027C_1v80")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(Path(__file__).parent.parent)
    with pytest.raises(CharacterizeError, match="run.log"):
        thresholdtime.main()
