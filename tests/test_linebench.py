import shutil
from pathlib import Path

import numpy as np
import pytest

from timingstrip import ROOT
from timingstrip.characterize import CharacterizeError, chaincheck, linebench
from timingstrip.characterize import liberty as reader

LIBERTY = Path(__file__).parent / "cases" / "linebench" / "pulse.lib"

VDD = 1.8
RAMP = 50e-12
STEP = 1e-12


def wave(time, rises, falls, start_high=False):
    """A signal between 0 and VDD with straight ramps whose mid-points are the given times."""
    values = np.full_like(time, VDD if start_high else 0.0)
    for at, up in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        share = np.clip((time - at) / RAMP + 0.5, 0, 1)
        values = np.where(time >= at - RAMP / 2, VDD * share if up else VDD * (1 - share), values)
    return values


def pulse(time, start, stop, level):
    return np.where((time >= start) & (time < stop), level, 0.0)


# the chain case: stage delays in ns of each chain and edge, the third launch 3 ps late at the end
DELAYS = {("shd", "rise"): [0.5, 0.6, 0.6, 0.6], ("shd", "fall"): [0.4, 0.5, 0.5, 0.5],
          ("kit", "rise"): [0.45, 0.55, 0.55, 0.55], ("kit", "fall"): [0.42, 0.52, 0.52, 0.52]}
# the kit inv_1 pair in front of each chain
DRIVER = 0.1
LINES_FF = {"shd": [250.0, 240.0, 245.0, 245.0], "kit": [245.0, 248.0, 245.0, 245.0]}


def chain_case(launches=5):
    time = np.arange(0, 102e-9, STEP)
    rises = [2e-9 + 20e-9 * k for k in range(launches)]
    falls = [12e-9 + 20e-9 * k for k in range(launches)]
    columns = {"time": time, "v(in)": wave(time, rises, falls)}
    for chain, prefix in linebench.CHAINS.items():
        rise_at, fall_at = [t + DRIVER * 1e-9 for t in rises], [t + DRIVER * 1e-9 for t in falls]
        columns[f"v({prefix}0)"] = wave(time, rise_at, fall_at)
        for stage in range(1, linebench.STAGES + 1):
            rise_at = [t + DELAYS[chain, "rise"][stage - 1] * 1e-9 for t in rise_at]
            fall_at = [t + DELAYS[chain, "fall"][stage - 1] * 1e-9 for t in fall_at]
            if stage == linebench.STAGES and launches > 2:
                rise_at[2] += 3e-12
            columns[f"v({prefix}{stage})"] = wave(time, rise_at, fall_at)
            if chain == "shd":
                # the line a third of the stage after its input
                columns[f"v(xs{stage}.line)"] = wave(time, [t - DELAYS[chain, "rise"][stage - 1] * 2e-9 / 3 for t in rise_at],
                                                     [t - DELAYS[chain, "fall"][stage - 1] * 2e-9 / 3 for t in fall_at])

            # 1 ns of line current on each rise, and of supply current on each edge
            line = sum(pulse(time, t, t + 1e-9, LINES_FF[chain][stage - 1] * 1e-15 * VDD / 1e-9) for t in rises)
            supply = sum(pulse(time, t, t + 1e-9, -1e-3) for t in rises)
            supply = supply + sum(pulse(time, t, t + 1e-9, -0.2e-3) for t in falls)
            columns[f"i(v.x{prefix}{stage}.vline)"] = line
            columns[f"i(v{prefix}{stage})"] = supply
    return columns


def test_chain_delays_spread_and_ratio():
    found = linebench.chain_figures(chain_case(), VDD)
    assert found["shd_stage1_rise_ns"] == pytest.approx(0.5, abs=1e-4)
    assert found["kit_stage4_fall_ns"] == pytest.approx(0.52, abs=1e-4)
    assert found["shd_whole_rise_ns"] == pytest.approx(2.4, abs=1e-4)
    assert found["kit_whole_fall_ns"] == pytest.approx(2.08, abs=1e-4)
    assert found["shd_spread_rise_ps"] == pytest.approx(3.0, abs=0.1)
    assert found["shd_spread_rise_pct"] == pytest.approx(0.3 / 2.4, abs=0.005)
    assert found["kit_spread_fall_ps"] == pytest.approx(0.0, abs=0.1)
    assert found["shd_driver2_rise_ns"] == pytest.approx(0.2, abs=1e-4)
    assert found["shd_receiver2_fall_ns"] == pytest.approx(1 / 3, abs=1e-3)
    assert found["shd_input_slew_rise_ns"] == pytest.approx(RAMP * 0.6 * 1e9, rel=1e-3)
    assert found["ratio_rise"] == pytest.approx(2.4 / 2.2, rel=1e-4)
    assert found["ratio_fall"] == pytest.approx(2.0 / 2.08, rel=1e-4)


def test_chain_lines_and_energies():
    found = linebench.chain_figures(chain_case(), VDD)
    assert found["shd_line1_ff"] == pytest.approx(250.0, rel=1e-3)
    assert found["kit_line2_ff"] == pytest.approx(248.0, rel=1e-3)

    # least and greatest line, and the largest mismatch with the kit line larger and smaller
    assert found["line_min_ff"] == pytest.approx(240.0, rel=1e-3)
    assert found["line_max_ff"] == pytest.approx(250.0, rel=1e-3)
    assert found["line_mismatch_ff"] == pytest.approx(8.0, rel=1e-3)

    # supply energy less the line's share on a rise
    assert found["shd_energy1_rise_fj"] == pytest.approx((1e-12 * VDD - 250e-15 * VDD * VDD) * 1e15, rel=1e-3)
    assert found["kit_energy3_fall_fj"] == pytest.approx(0.2e-12 * VDD * 1e15, rel=1e-3)
    assert found["energy_ratio_fall"] == pytest.approx(1.0, rel=1e-6)


def test_chain_with_four_launches_fails():
    with pytest.raises(CharacterizeError, match="4 rise launches"):
        linebench.chain_figures(chain_case(launches=4), VDD)


def test_chain_stage_that_never_switches_fails():
    columns = chain_case()
    columns["v(k3)"] = np.zeros_like(columns["time"])
    with pytest.raises(CharacterizeError, match="never crosses"):
        linebench.chain_figures(columns, VDD)


def test_integral_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 11)
    assert linebench.integral(time, np.ones_like(time), 0.1e-9, 0.35e-9) == pytest.approx(0.25e-9)
    with pytest.raises(CharacterizeError, match="outside"):
        linebench.integral(time, np.ones_like(time), 0.5e-9, 1.01e-9)


def test_columns_read_by_name(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a) v(b)\n0 0 1\n1e-9 1 0\n")
    columns = linebench.read_columns(path, ["time", "v(b)"])
    assert list(columns["v(b)"]) == [1.0, 0.0]
    with pytest.raises(CharacterizeError, match="no column v\\(c\\)"):
        linebench.read_columns(path, ["time", "v(c)"])


@pytest.mark.parametrize("text, message", [
    ("time v(a)\n0 0 1\n1e-9 1 0\n", "3 columns under 2 names"),
    ("time v(a)\n0 0\n0 1\n", "time does not rise"),
    ("time v(a)\n0 zero\n", "cannot read"),
])
def test_garbled_waves_fail(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(CharacterizeError, match=message):
        linebench.read_columns(path, ["time"])


def test_missing_waves_fail(tmp_path):
    with pytest.raises(CharacterizeError, match="cannot read"):
        linebench.read_columns(tmp_path / "none.txt", ["time"])


# the ring case: stage delays in ns, the nand2's, and when each final gate is back after A's edge
RING_STAGE = {"r": [0.6, 0.6, 0.7, 0.6, 0.6], "k": [0.5, 0.5, 0.5, 0.5, 0.5]}
NAND = 0.1


def ring_case(back_ns=(1.0, 1.0, 1.0, 1.0, 1.0)):
    time = np.arange(0, 62e-9, STEP)
    columns = {"time": time}
    for first, output in (("r", "v(ring)"), ("k", "v(ring_kit)")):
        half_period = (sum(RING_STAGE[first]) + NAND) * 1e-9
        # r0 falls first, after the enable, and every boundary alternates from there
        starts, at = [], 2e-9 + NAND * 1e-9
        for stage in range(linebench.RING_STAGES + 1):
            starts.append(at)
            if stage < linebench.RING_STAGES:
                at += RING_STAGE[first][stage] * 1e-9
        for stage, start in enumerate(starts):
            falls = [start + 2 * half_period * k for k in range(12)]
            rises = [t + half_period for t in falls]
            columns[f"v({first}{stage})"] = wave(time, rises, falls, start_high=True)
        # the output buffer follows the nand2's output
        columns[output] = columns[f"v({first}0)"]
        if first == "r":
            for stage in range(1, linebench.RING_STAGES + 1):
                a_falls = [starts[stage - 1] + 2 * half_period * k for k in range(12)]
                a_rises = [t + half_period for t in a_falls]
                # b1 dips on each rise of A and is back after back_ns; b2 pulses up on each fall
                b1 = np.full_like(time, VDD)
                b2 = np.zeros_like(time)
                back = back_ns[stage - 1] * 1e-9
                for t in a_rises:
                    b1 = np.where((time >= t) & (time < t + back), 0.0, b1)
                for t in a_falls:
                    b2 = np.where((time >= t) & (time < t + back), VDD, b2)
                columns[f"v(xr{stage}.xshd.b1)"] = b1
                columns[f"v(xr{stage}.xshd.b2)"] = b2
    return columns


def test_ring_period_and_input_times():
    found = linebench.ring_figures(ring_case(), VDD)
    assert found["period_ns"] == pytest.approx(2 * (3.1 + NAND), abs=1e-3)
    assert found["period_kit_ns"] == pytest.approx(2 * (2.5 + NAND), abs=1e-3)
    assert found["high_min_ns"] == pytest.approx(3.2, abs=1e-3)
    assert found["low_min_kit_ns"] == pytest.approx(2.6, abs=1e-3)
    assert found["nand_fall_ns"] == pytest.approx(NAND, abs=1e-3)
    assert found["nand_rise_kit_ns"] == pytest.approx(NAND, abs=1e-3)


def test_ring_nulling_margin_takes_the_least_stage_either_way():
    # every b back 1 ns after A's edge leaves the half period less 1 ns
    assert linebench.ring_figures(ring_case(), VDD)["null_margin_ns"] == pytest.approx(2.2, abs=1e-3)
    late_first = linebench.ring_figures(ring_case((2.0, 1.0, 1.0, 1.0, 1.0)), VDD)["null_margin_ns"]
    late_last = linebench.ring_figures(ring_case((1.0, 1.0, 1.0, 1.0, 2.0)), VDD)["null_margin_ns"]
    assert late_first == pytest.approx(1.2, abs=1e-3)
    assert late_last == pytest.approx(1.2, abs=1e-3)


def test_ring_nulling_past_the_next_edge_is_negative():
    found = linebench.ring_figures(ring_case((1.0, 1.0, 3.5, 1.0, 1.0)), VDD)
    assert found["null_margin_ns"] < 0


def test_ring_margins_against_the_pulse_widths():
    found = linebench.ring_figures(ring_case(), VDD, widths=(3.0, 3.3))
    assert found["high_margin_ns"] == pytest.approx(0.2, abs=1e-3)
    assert found["low_margin_ns"] == pytest.approx(-0.1, abs=1e-3)
    assert "high_margin_ns" not in linebench.ring_figures(ring_case(), VDD)


def test_pulse_widths_are_the_largest_entries():
    library = reader.parse(LIBERTY.read_text())
    assert linebench.pulse_widths(library) == (2.29, 1.95)


def test_pulse_widths_missing_fail():
    library = reader.parse(LIBERTY.read_text())
    with pytest.raises(CharacterizeError, match="0 min_pulse_width groups"):
        linebench.pulse_widths(library, pin="Y")
    with pytest.raises(CharacterizeError, match="0 cells named nocell"):
        linebench.pulse_widths(library, cell="nocell")


def test_ring_that_stops_fails():
    columns = ring_case()
    columns["v(ring_kit)"] = np.full_like(columns["time"], VDD)
    with pytest.raises(CharacterizeError, match="rises 0 times"):
        linebench.ring_figures(columns, VDD)


def test_ring_gate_that_never_returns_fails():
    columns = ring_case()
    columns["v(xr2.xshd.b2)"] = np.where(columns["time"] > 10e-9, VDD, 0.0)
    with pytest.raises(CharacterizeError, match="never returns"):
        linebench.ring_figures(columns, VDD)


# chaincheck: table lookup and the two comparisons

INDEX = [[0.1, 0.3], [0.01, 0.03]]
VALUES = [[1.0, 2.0], [3.0, 5.0]]


@pytest.mark.parametrize("slew, load, expected", [
    (0.1, 0.01, 1.0), (0.3, 0.03, 5.0), (0.2, 0.02, 2.75),
    # past either end the table goes on along its edge pair
    (0.5, 0.01, 5.0), (0.1, 0.0, 0.5),
])
def test_lookup_between_and_past_the_points(slew, load, expected):
    assert chaincheck.lookup(INDEX, VALUES, slew, load) == pytest.approx(expected)


def test_lookup_needs_two_axes_of_two_points():
    with pytest.raises(CharacterizeError, match="slew and a load axis"):
        chaincheck.lookup([[0.1, 0.3]], [[1.0, 2.0]], 0.1, 0.01)
    with pytest.raises(CharacterizeError, match="1 points"):
        chaincheck.lookup([[0.1], [0.01, 0.03]], [[1.0, 2.0]], 0.1, 0.01)


def test_ring_expected_from_the_chain():
    chain = {f"{c}_stage{s}_{e}_ns": 0.5 if e == "rise" else 0.4 for c in ("shd", "kit") for s in range(1, 5)
             for e in ("rise", "fall")}
    chain["shd_stage1_rise_ns"] = 9.0
    ring = {"nand_rise_ns": 0.1, "nand_fall_ns": 0.05, "nand_rise_kit_ns": 0.2, "nand_fall_kit_ns": 0.1}
    # the first stage, driven by the inv_1 pair, is left out
    assert chaincheck.ring_expected(chain, ring) == pytest.approx(5 * 0.9 + 0.15)
    assert chaincheck.ring_expected(chain, ring, kit=True) == pytest.approx(5 * 0.9 + 0.3)
    del ring["nand_fall_kit_ns"]
    with pytest.raises(CharacterizeError, match="nand_fall_kit_ns"):
        chaincheck.ring_expected(chain, ring, kit=True)


@pytest.mark.parametrize("simulated, expected, tolerance, ok", [
    (1.099, 1.0, 0.10, True), (1.101, 1.0, 0.10, False), (0.901, 1.0, 0.10, True), (0.899, 1.0, 0.10, False),
    (2.0, 1.0, None, True),
])
def test_met_just_inside_and_past_the_tolerance(simulated, expected, tolerance, ok):
    assert chaincheck.met(simulated, expected, tolerance) is ok


def test_met_needs_a_positive_expectation():
    with pytest.raises(CharacterizeError, match="not positive"):
        chaincheck.met(1.0, 0.0, 0.1)


CHAINCHECK = Path(__file__).parent / "cases" / "chaincheck"


def case_comparisons(case):
    run = CHAINCHECK / case
    return chaincheck.comparisons(chaincheck.run_figures(run, "chain", chaincheck.WHERE),
                                  chaincheck.run_figures(run, "ring", chaincheck.WHERE),
                                  reader.read(ROOT / "lib" / "timingstrip__tt_027C_1v80.lib"), chaincheck.kit_library())


def test_comparisons_of_a_run():
    found = case_comparisons("good")
    assert [name for name, *_ in found] == ["ring period, shd", "ring period, kit", "chain rise, shd",
                                            "chain fall, shd", "chain rise, kit", "chain fall, kit"]
    assert all(chaincheck.met(s, e, tol) for _, s, e, tol in found)
    assert [tol for *_, tol in found][-2:] == [None, None]


def test_a_doubled_ring_period_fails():
    found = dict((name, (s, e, tol)) for name, s, e, tol in case_comparisons("doubled"))
    assert not chaincheck.met(*found["ring period, shd"])
    assert chaincheck.met(*found["ring period, kit"])


def test_swapped_chain_edges_fail():
    found = dict((name, (s, e, tol)) for name, s, e, tol in case_comparisons("swapped"))
    assert not chaincheck.met(*found["chain rise, shd"])
    assert not chaincheck.met(*found["chain fall, shd"])


def test_pin_capacitance_read_whole():
    library = reader.read(ROOT / "lib" / "timingstrip__tt_027C_1v80.lib")
    assert 0.005 < chaincheck.capacitance(library, "shd_buf_x8", "A") < 0.008
    with pytest.raises(CharacterizeError, match="no capacitance"):
        chaincheck.capacitance(library, "shd_buf_x8", "Y")


@pytest.mark.parametrize("case, message", [("no_ring", "post.log"), ("no_figure", "shd_stage3_fall_ns")])
def test_missing_run_or_figure_fails(case, message):
    with pytest.raises(CharacterizeError, match=message):
        case_comparisons(case)


@pytest.mark.after_signoff
def test_ring_and_chain_of_the_signoff_run():
    assert chaincheck.main([]) == 0


def test_tables_of_a_run():
    text = linebench.tables(CHAINCHECK / "good", "a test run", "test")
    assert text.startswith(".. generated by test") and "tt_027C_1v80 at 27 C" in text
    assert "   * - SHD ring period\n     - 4.767\n" in text


def test_tables_without_a_bench_or_figure_fail(tmp_path):
    with pytest.raises(CharacterizeError, match="no run at any temperature"):
        linebench.tables(CHAINCHECK / "doubled", "a test run", "test")
    shutil.copytree(CHAINCHECK / "good", tmp_path / "spec")
    log = tmp_path / "spec" / "lineload" / chaincheck.WHERE / "run.log"
    log.write_text(log.read_text().replace("cap_50_ff", "cap_5_ff"))
    with pytest.raises(CharacterizeError, match="cap_50_ff"):
        linebench.tables(tmp_path / "spec", "a test run", "test")
