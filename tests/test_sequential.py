import re
import shutil
import types
from dataclasses import replace

import pytest

from timingstrip import ROOT, spice
from timingstrip.characterize import CharacterizeError, edffwindow, library, liberty, model, run, sequential, verilog
from timingstrip.characterize.sequential import Start, Trial

SCHEMATIC = ROOT / "cells" / "edff_x1.spice"
CASES = ROOT / "tests" / "cases" / "edff"
TT = spice.CORNERS["tt_027C_1v80"]
# the views of edff_x1 as its module states them, kept here so that the tests do not wait for a layout
VIEWS = types.SimpleNamespace(
    FUNCTIONS={"Q": "IQ", "ERR": "IQ ^ IS"}, STATES={"IQ": ("ff", "CLK", "D"), "IS": ("latch", "CLKS", "D")},
    STATE_NODES={"sl": "IQ", "h": "IS", "m": "CLK & IQ | !CLK & D"}, SLEWS_NS=(0.01, 0.05, 0.15, 0.5, 1.5),
    LOADS_PF=(0.002, 0.005, 0.01, 0.025, 0.05), PULSE_SLEWS_NS=(0.01, 0.05), SETTLE_NS=2.5)


@pytest.fixture(scope="module")
def edff():
    return model.from_module("edff_x1", model.ports(SCHEMATIC, "edff_x1"), 50.0, VIEWS)


def start(**levels):
    inputs = tuple((p, levels[p]) for p in ("CLK", "CLKS", "D"))
    return Start(inputs, (("IQ", levels["IQ"]), ("IS", levels["IS"])))


# behaviour

def test_flip_flop_takes_d_on_the_rising_clock_only(edff):
    inputs, states = start(CLK=0, CLKS=0, D=1, IQ=0, IS=0).levels()
    inputs, states = sequential.apply(edff, inputs, states, "CLK", 1)
    assert states == {"IQ": 1, "IS": 0}
    inputs, states = sequential.apply(edff, inputs, states, "D", 0)
    inputs, states = sequential.apply(edff, inputs, states, "CLK", 0)
    assert states == {"IQ": 1, "IS": 0}


def test_latch_follows_d_while_open(edff):
    inputs, states = start(CLK=0, CLKS=0, D=1, IQ=0, IS=0).levels()
    inputs, states = sequential.apply(edff, inputs, states, "CLKS", 1)
    assert states["IS"] == 1
    inputs, states = sequential.apply(edff, inputs, states, "D", 0)
    assert states["IS"] == 0
    inputs, states = sequential.apply(edff, inputs, states, "CLKS", 0)
    inputs, states = sequential.apply(edff, inputs, states, "D", 1)
    assert states["IS"] == 0 and sequential.outputs(edff, inputs, states) == {"Q": 0, "ERR": 0}


def test_settled_starts(edff):
    found = sequential.starts(edff)
    # 16 with the latch shut, 8 with it open and holding D
    assert len(found) == 24
    assert all(sequential.settled(edff, *s.levels()) for s in found)
    assert not sequential.settled(edff, *start(CLK=0, CLKS=1, D=1, IQ=0, IS=0).levels())


def test_arcs_and_their_kinds(edff):
    found = sequential.arcs(edff)
    assert set(found) == {("CLK", "Q"), ("CLK", "ERR"), ("CLKS", "ERR"), ("D", "ERR")}
    assert sequential.arc_kind(edff, "CLK", found[("CLK", "Q")]) == ("rising_edge", None)
    assert sequential.arc_kind(edff, "D", found[("D", "ERR")]) == ("combinational", "non_unate")
    # a clock's arcs start on its rising edge
    assert all(dict(t.start.inputs)["CLK"] == 0 for t in found[("CLK", "Q")])
    with pytest.raises(CharacterizeError, match="no edge of D"):
        sequential.arc_kind(edff, "D", [])


def test_latch_alone_is_positive_unate(edff):
    latch = replace(edff, functions={"Q": "IS"}, states={"IS": ("latch", "CLKS", "D")}, state_nodes={"h": "IS"},
                    ports=("CLKS", "D", "Q", "VGND", "VNB", "VPB", "VPWR"))
    trials = sequential.arcs(latch)[("D", "Q")]
    assert sequential.arc_kind(latch, "D", trials) == ("combinational", "positive_unate")
    inverted = replace(latch, functions={"Q": "!IS"})
    assert sequential.arc_kind(inverted, "D", sequential.arcs(inverted)[("D", "Q")])[1] == "negative_unate"


def test_constraint_trials(edff):
    setup = sequential.constraint_trials(edff, "setup", "IQ", "rise")
    # Q rises, timed from CLK, with CLKS low and high
    assert [(t.output, t.out_edge, t.timed) for t in setup] == [("Q", "rise", 1)] * 2
    assert {dict(t.start.inputs)["CLKS"] for t in setup} == {0, 1}
    hold = sequential.constraint_trials(edff, "hold", "IS", "fall")
    # the latch's hold shows on an ERR that must hold
    assert {(t.output, t.out_edge) for t in hold} == {("ERR", "")}
    assert all(t.events == (("CLKS", 0), ("D", "x")) for t in hold)
    shadow = sequential.constraint_trials(edff, "setup", "IS", "rise")
    # the latch's setup shows on ERR timed from the data edge
    assert {(t.output, t.timed) for t in shadow} == {("ERR", 0)}


def test_pulses_that_move_an_output(edff):
    found = sequential.pulses(edff)
    # a low pulse on CLKS moves nothing
    assert set(found) == {("CLK", "high"), ("CLK", "low"), ("CLKS", "high")}
    assert {t.timed for t in found[("CLK", "low")]} == {1}
    assert {t.timed for t in found[("CLK", "high")]} == {0}


def test_start_values_hold_the_master(edff):
    open_master = sequential.start_values(edff, start(CLK=0, CLKS=0, D=1, IQ=0, IS=0))
    shut_master = sequential.start_values(edff, start(CLK=1, CLKS=0, D=1, IQ=0, IS=0))
    assert open_master["n_m"] == 1 and shut_master["n_m"] == 0
    assert shut_master["l_clk"] == 1 and shut_master["n_sl"] == 0


def test_state_on_no_input_fails(edff):
    broken = types.SimpleNamespace(**{**vars(VIEWS), "STATES": {"IQ": ("ff", "CK", "D"), "IS": ("latch", "CLKS", "D")}})
    with pytest.raises(CharacterizeError, match="not a flip-flop or latch on two inputs"):
        model.from_module("edff_x1", model.ports(SCHEMATIC, "edff_x1"), 50.0, broken)
    nameless = types.SimpleNamespace(**{**vars(VIEWS), "STATE_NODES": {}})
    with pytest.raises(CharacterizeError, match="needs STATE_NODES"):
        model.from_module("edff_x1", model.ports(SCHEMATIC, "edff_x1"), 50.0, nameless)


# results

def searched(values, brackets=None):
    """Search results of two trials at two slews."""
    found = {}
    for t in range(2):
        for i in range(2):
            found[(f"w{t}", i, 0)] = values[t][i]
            found[(f"b{t}", i, 0)] = 1 if brackets is None else brackets[t][i]
            found[(f"r{t}", i, 0)] = 3e-10
    return found


@pytest.mark.parametrize("values", [[[1e-10, 3e-10], [2e-10, 1e-10]], [[2e-10, 1e-10], [1e-10, 3e-10]]])
def test_search_takes_the_largest_trial_either_order(edff, values):
    trials = sequential.constraint_trials(edff, "setup", "IQ", "rise")
    assert sequential._searched(edff, "t", trials, (0.01, 0.05), searched(values)) == pytest.approx([0.2, 0.3])


def test_unbracketed_search_fails(edff):
    trials = sequential.constraint_trials(edff, "setup", "IQ", "rise")
    found = searched([[1e-10, 1e-10], [1e-10, 1e-10]], [[1, 1], [1, 0]])
    with pytest.raises(CharacterizeError, match="at slew 0.05 ns was not bracketed"):
        sequential._searched(edff, "t", trials, (0.01, 0.05), found)


def arc_results(trials, slews, loads, vdd, delays):
    """Arc results where trial t has delay delays[t] everywhere and ends on its rail."""
    found = {}
    for t, trial in enumerate(trials):
        rise = trial.out_edge == "rise"
        for i in range(len(slews)):
            for j in range(len(loads)):
                found.update({(f"d{t}", i, j): delays[t], (f"s{t}", i, j): 5e-11, (f"e{t}", i, j): -1e-14,
                              (f"c{t}", i, j): -2e-15, (f"u{t}", i, j): 0.0 if rise else vdd,
                              (f"y{t}", i, j): vdd if rise else 0.0})
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_arc_delay_is_the_slowest_trial_either_order(edff, order):
    trials = sequential.arcs(edff)[("CLK", "Q")]
    delays = [1e-10 * (k + 1) for k in range(len(trials))][::order]
    found = arc_results(trials, (0.01,), (0.005,), 1.8, delays)
    figures = sequential.arc_figures(replace(edff, slews=(0.01,), loads=(0.005,)), "CLK", trials, found, [[3.0]],
                                     1.8)
    rises = [d for d, t in zip(delays, trials) if t.out_edge == "rise"]
    assert figures["cell_rise"][0][0] == pytest.approx(max(rises) * 1e9)
    # the clock only rises, so its fall capacitance is left open
    assert figures["input_fall_pf"] == [[None]]


def test_arc_output_off_its_rail_fails(edff):
    trials = sequential.arcs(edff)[("CLK", "Q")]
    found = arc_results(trials, (0.01,), (0.005,), 1.8, [1e-10] * len(trials))
    found[("y0", 0, 0)] = 0.9
    with pytest.raises(CharacterizeError, match="goes from"):
        sequential.arc_figures(replace(edff, slews=(0.01,), loads=(0.005,)), "CLK", trials, found, [[3.0]], 1.8)


def test_leakage_needs_the_state_it_asked_for(edff):
    every = sequential.starts(edff)

    def launch(deck):
        lines = []
        for k, s in enumerate(every):
            lines.append(f"ts: l {k} 0 -1e-10")
            wanted = sequential.outputs(edff, *s.levels())
            for output in edff.outputs:
                level = wanted[output] * TT.vdd
                lines.append(f"ts: o_{output} {k} 0 {0.9 if (k, output) == (3, 'Q') else level}")
        return "\n".join(lines) + "\n"

    job = run.Job("edff_x1", "leakage", TT.name)
    with pytest.raises(CharacterizeError, match="has Q at 0.900 V"):
        sequential.execute(job, edff, TT, None, None, run.read, launch)


def test_missing_job_result_fails(edff):
    with pytest.raises(CharacterizeError, match="no leakage results"):
        sequential.cell_views(edff, {}, TT.name)


def test_jobs_one_per_arc_constraint_and_pulse(edff):
    found = run.jobs([edff], [TT.name])
    kinds = sorted(j.name for j in found)
    assert len(kinds) == len(set(kinds)) == 1 + 4 + 8 + 3
    assert "setup_CLK_IQ_rise" in kinds and "hold_CLKS_IS_fall" in kinds and "width_CLKS_high" in kinds


def test_deck_starts_from_the_state_nodes(edff):
    trials = sequential.arcs(edff)[("CLK", "Q")]
    deck, windows = sequential.arc(edff, "CLK", "Q", trials[:1], (0.01,), (0.005,), 1.8, 2.5)
    assert ".ic v(xdut.sl)={n_sl*vdd} v(xdut.h)={n_h*vdd} v(xdut.m)={n_m*vdd}" in deck
    assert "vd d 0 {l_d*vdd}" in deck
    assert "vclk clk 0 pwl(0 {l_clk*vdd} {tm-tr/2} {l_clk*vdd} {tm+tr/2} {(1-l_clk)*vdd})" in deck
    assert windows == [[round(0.01 / 0.6 + 2.5 + 0.02, 3)]]


# Liberty and Verilog of a small made-up case

def test_liberty_and_verilog_of_the_case():
    parsed = liberty.read(CASES / "edff_small.lib")
    text = verilog.module(liberty.groups(parsed, "cell", "edff_x1")[0], 0.005, "x")
    assert "always @(posedge CLK) IQ <= D;" in text
    assert "always @(CLKS or D) if (CLKS) IS <= D;" in text
    assert "assign ERR = IQ ^ IS;" in text
    # the larger of the rise and fall constraints at the smallest slew
    assert "$setuphold(posedge CLK, D, 0.180, 0.039);" in text
    assert "$setuphold(negedge CLKS, D, 0.188, 0.000);" in text
    assert "$width(posedge CLKS, 0.172);" in text and "negedge CLKS" not in text.split("$setuphold")[0]
    assert "(posedge CLK => (Q +: D)) = (0.294, 0.272);" in text


def test_verilog_of_a_setup_without_its_hold_fails():
    text = (CASES / "edff_small.lib").read_text()
    text = re.sub(r"timing \(\) \{\s*related_pin : \"CLK\";\s*timing_type : hold_rising;.*?\n      \}\n", "",
                  text, count=1, flags=re.DOTALL)
    parsed = liberty.parse(text)
    with pytest.raises(CharacterizeError, match="lacks a setup or a hold"):
        verilog.module(liberty.groups(parsed, "cell", "edff_x1")[0], 0.005, "x")


def test_liberty_writer_keeps_the_state_groups():
    parsed = liberty.read(CASES / "edff_small.lib")
    cell = liberty.groups(parsed, "cell", "edff_x1")[0]
    assert liberty.groups(cell, "ff")[0]["attributes"] == {"clocked_on": "CLK", "next_state": "D"}
    assert liberty.groups(cell, "latch")[0]["attributes"] == {"enable": "CLKS", "data_in": "D"}
    assert liberty.groups(cell, "pin", "CLK")[0]["attributes"]["clock"] == "true"
    # the transitions of the delay arcs, not of the constraints
    assert len(liberty.transitions(parsed, "edff_x1")) == 2 * 4 * 5


# the bench's data edges against the cell's setup and hold

def times(**changes):
    return {"t_cycle": 10.0, "t_high": 5.0, "t_window": 2.0, "t_early": 1.0, "t_next": 1.0, "t_edge": 0.02, **changes}


@pytest.fixture(scope="module")
def small_cell():
    return liberty.groups(liberty.read(CASES / "edff_small.lib"), "cell", "edff_x1")[0]


def test_bench_margins_of_the_case(small_cell):
    found = {(case, what): margin for case, what, margin in edffwindow.margins(times(), small_cell)}
    # at the bench's 12 ps slew the case's shadow setup on CLKS is 0.1875 ns, against W/2 = 1 ns
    assert found[("window end", "before CLKS falls, less the setup on CLKS")] == pytest.approx(1.0 - 0.1875, abs=1e-6)
    assert all(margin > 0 for margin in found.values())


@pytest.mark.parametrize("window, passes", [(2 * 0.188 + 0.002, True), (2 * 0.188 - 0.002, False)])
def test_window_just_either_side_of_the_shadow_setup(small_cell, window, passes):
    found = edffwindow.margins(times(t_window=window), small_cell)
    assert all(m > 0 for _, _, m in found) == passes


@pytest.mark.parametrize("early, passes", [(0.181, True), (0.179, False)])
def test_early_edge_just_either_side_of_the_setup(small_cell, early, passes):
    found = {(case, what): m for case, what, m in edffwindow.margins(times(t_early=early), small_cell)}
    assert (found[("early", "before CLK rises, less the setup on CLK")] > 0) == passes


def test_bench_without_its_times_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.param t_cycle=10n\n.param t_high={t_cycle/2}\n")
    with pytest.raises(CharacterizeError, match="no plain .param for t_high, t_window, t_early, t_next, t_edge"):
        edffwindow.bench_times(bench)
    with pytest.raises(CharacterizeError, match="bench missing"):
        edffwindow.bench_times(tmp_path / "none.sp")


def test_committed_bench_reads():
    assert edffwindow.bench_times() == times()


def test_check_fails_on_a_library_without_the_cell(tmp_path):
    text = (CASES / "edff_small.lib").read_text().replace('cell ("edff_x1")', 'cell ("other_x1")')
    (tmp_path / "other.lib").write_text(text)
    with pytest.raises(CharacterizeError, match="0 cells named edff_x1"):
        edffwindow.check([tmp_path / "other.lib"])
    assert edffwindow.main([str(tmp_path / "other.lib")]) == 1
