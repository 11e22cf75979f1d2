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


def arc_results(trials, slews, loads, vdd, delays, energies=None, charges=None):
    """Arc results where trial t has delay delays[t] everywhere and ends on its rail, and start k
    draws energies[k] from the supply and charges[k] into the input."""
    runs = sequential.by_start(trials)
    energies = energies or [-1e-14] * len(runs)
    charges = charges or [-2e-15] * len(runs)
    found = {}
    for i in range(len(slews)):
        for j in range(len(loads)):
            for t, trial in enumerate(trials):
                rise = trial.out_edge == "rise"
                found.update({(f"d{t}", i, j): delays[t], (f"s{t}", i, j): 5e-11, (f"u{t}", i, j): 0.0 if rise else vdd,
                              (f"y{t}", i, j): vdd if rise else 0.0})
            for k in range(len(runs)):
                found.update({(f"e{k}", i, j): energies[k], (f"c{k}", i, j): charges[k]})
    return found


def one_point(edff):
    return replace(edff, slews=(0.01,), loads=(0.005,))


@pytest.mark.parametrize("order", [1, -1])
def test_arc_delay_is_the_slowest_trial_either_order(edff, order):
    trials = sequential.arcs_by_pin(edff)["CLK"]
    delays = [1e-10 * (k + 1) for k in range(len(trials))][::order]
    found = arc_results(trials, (0.01,), (0.005,), 1.8, delays)
    figures = sequential.arc_figures(one_point(edff), "CLK", trials, found, [[3.0]], 1.8)
    for output in ("Q", "ERR"):
        for edge in ("rise", "fall"):
            own = [d for d, t in zip(delays, trials) if t.output == output and t.out_edge == edge]
            assert figures["outputs"][output][f"cell_{edge}"][0][0] == pytest.approx(max(own) * 1e9)
    # the clock only rises, so its fall capacitance is left open
    assert figures["input_fall_pf"] == [[None]]


@pytest.mark.parametrize("order", [1, -1])
def test_arc_energy_and_charge_of_each_start_either_order(edff, order):
    trials = sequential.arcs_by_pin(edff)["CLK"]
    runs = sequential.by_start(trials)
    energies = [-1e-14 * (k + 1) for k in range(len(runs))][::order]
    charges = [-1e-15 * (k + 1) for k in range(len(runs))][::order]
    found = arc_results(trials, (0.01,), (0.005,), 1.8, [1e-10] * len(trials), energies, charges)
    figures = sequential.arc_figures(one_point(edff), "CLK", trials, found, [[3.0]], 1.8)
    # the mean supply energy of the starts from which Q falls, which have no load share
    falls = [energies[k] for k, (_, measured) in enumerate(runs) if any(t.output == "Q" and t.out_edge == "fall"
                                                                      for _, t in measured)]
    assert figures["outputs"]["Q"]["supply_fall_pj"][0][0] == pytest.approx(-sum(falls) / len(falls) * 1.8e12)
    assert figures["input_rise_pf"][0][0] == pytest.approx(len(runs) * 1e-15 / 1.8 * 1e12)


def test_arc_output_off_its_rail_fails(edff):
    trials = sequential.arcs_by_pin(edff)["CLK"]
    found = arc_results(trials, (0.01,), (0.005,), 1.8, [1e-10] * len(trials))
    found[("y1", 0, 0)] = 0.9
    with pytest.raises(CharacterizeError, match=f"{trials[1].output} goes from"):
        sequential.arc_figures(one_point(edff), "CLK", trials, found, [[3.0]], 1.8)


def job_of(edff, name):
    found = [job for job in run.jobs([edff], [TT.name]) if job.name == name]
    assert len(found) == 1
    return found[0]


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

    with pytest.raises(CharacterizeError, match="has Q at 0.900 V"):
        sequential.execute(job_of(edff, "leakage"), edff, TT, None, None, run.read, launch)
    with pytest.raises(CharacterizeError, match="no trials"):
        sequential.execute(run.Job("edff_x1", "leakage", TT.name), edff, TT, None, None, run.read, launch)


# one process for the arcs from each input

def arc_output(trials, drop=None):
    """ngspice's output of an arc process at one point, each trial's output on its rails; drop
    leaves out one result."""
    found = arc_results(trials, (0.01,), (0.005,), TT.vdd, [1e-10] * len(trials))
    return "".join(f"ts: {name} {i} {j} {value}\n" for (name, i, j), value in found.items() if name != drop)


def test_arcs_of_one_input_in_one_process(edff):
    trials = sequential.arcs_by_pin(edff)["CLK"]
    decks = []

    def launch(deck):
        decks.append(deck)
        return arc_output(trials)

    figures = sequential.execute(job_of(edff, "arc_CLK"), one_point(edff), TT, None, None, run.read, launch)
    assert set(figures["outputs"]) == {"Q", "ERR"}

    # six starts, each run once, and both outputs measured from each exactly once
    (deck,) = decks
    blocks = deck.split("\n* start ")[1:]
    assert len(blocks) == len(sequential.by_start(trials)) == 6
    for block in blocks:
        assert block.count("\ntran ") == 1
        for net in ("q", "err"):
            assert len(re.findall(rf"^meas tran d\S+ .* targ v\({net}\) ", block, re.MULTILINE)) == 1
        assert len(re.findall(r"^meas tran e\S+ integ i\(vpwr\)", block, re.MULTILINE)) == 1


def test_arcs_by_pin_keep_the_starts_together(edff):
    found = sequential.arcs_by_pin(edff)
    every = sequential.arcs(edff)
    assert set(found) == {"CLK", "CLKS", "D"}
    assert len(found["CLK"]) == 12
    assert set(found["CLK"]) == set(every[("CLK", "Q")]) | set(every[("CLK", "ERR")])
    for trials in found.values():
        # a start's trials follow each other, so a start never comes back after another
        runs = [trial.start for k, trial in enumerate(trials) if k == 0 or trial.start != trials[k - 1].start]
        assert len(runs) == len(set(runs)) == len(sequential.by_start(trials))


@pytest.mark.parametrize("drop", ["d6", "e2"])
def test_merged_arc_missing_result_fails(edff, drop):
    trials = sequential.arcs_by_pin(edff)["CLK"]
    assert trials[6].output == "ERR"
    with pytest.raises(CharacterizeError, match=f"1 results missing from the output: {drop} 0 0"):
        sequential.execute(job_of(edff, "arc_CLK"), one_point(edff), TT, None, None, run.read,
                           lambda deck: arc_output(trials, drop))


def test_merged_arc_without_an_output_fails(edff):
    trials = sequential.arcs_by_pin(edff)["CLK"]
    figures = sequential.arc_figures(one_point(edff), "CLK", trials, arc_results(
        trials, (0.01,), (0.005,), 1.8, [1e-10] * len(trials)), [[3.0]], 1.8)
    del figures["outputs"]["ERR"]
    found = {"leakage": {"when": ["x"], "leakage_nw": [1.0]}, "arc_CLK": figures}
    with pytest.raises(CharacterizeError, match="the arcs from CLK at tt_027C_1v80 have no results for ERR"):
        sequential.cell_views(one_point(edff), found, TT.name)


def settings_at_each_run(deck):
    """The parameters that alterparam has set when each tran line starts."""
    values, found = {}, []
    for line in deck.splitlines():
        words = line.split()
        if words[:1] == ["alterparam"]:
            values[words[1]] = words[3]
        elif words[:1] == ["tran"]:
            found.append(tuple(sorted(values.items())))
    return found


def test_no_start_and_point_twice_in_any_arc_deck(edff):
    for pin, trials in sequential.arcs_by_pin(edff).items():
        deck, _ = sequential.arc(edff, pin, trials, edff.slews, edff.loads, TT.vdd, edff.settle_ns)
        runs = settings_at_each_run(deck)
        assert len(runs) == len(set(runs)) == len(sequential.by_start(trials)) * len(edff.slews) * len(edff.loads)
    runs = settings_at_each_run(sequential.leakage(edff, job_of(edff, "leakage").trials, TT.vdd))
    assert len(runs) == len(set(runs)) == 24


def test_settings_reader_sees_a_repeated_run():
    deck = "alterparam tr = 1n\nalterparam l_d = 0\ntran 5p 3n\nalterparam l_d = 1\ntran 5p 3n\n" \
           "alterparam l_d = 0\ntran 5p 3n\n"
    runs = settings_at_each_run(deck)
    assert len(runs) == 3 and len(set(runs)) == 2


def test_missing_job_result_fails(edff):
    with pytest.raises(CharacterizeError, match="no leakage results"):
        sequential.cell_views(edff, {}, TT.name)


def test_jobs_one_per_input_constraint_and_pulse(edff):
    found = run.jobs([edff], [TT.name, "ss_125C_1v60"])
    kinds = sorted(j.name for j in found if j.corner == TT.name)
    # leakage, the arcs from each of the three inputs, eight constraints and three pulse widths
    assert len(kinds) == len(set(kinds)) == 1 + 3 + 8 + 3
    assert "arc_CLK" in kinds and "arc_D" in kinds
    assert "setup_CLK_IQ_rise" in kinds and "hold_CLKS_IS_fall" in kinds and "width_CLKS_high" in kinds
    assert len(found) == 2 * len(kinds)
    # the trials of a job are the same objects at both corners, worked out once
    by_corner = {}
    for job in found:
        assert job.trials
        by_corner.setdefault(job.name, []).append(job.trials)
    assert all(first is second for first, second in by_corner.values())


def test_deck_starts_from_the_state_nodes(edff):
    trials = sequential.arcs(edff)[("CLK", "Q")]
    deck, windows = sequential.arc(edff, "CLK", trials[:1], (0.01,), (0.005,), 1.8, 2.5)
    assert ".ic v(xdut.sl)={n_sl*vdd} v(xdut.h)={n_h*vdd} v(xdut.m)={n_m*vdd}" in deck
    assert "vd d 0 {l_d*vdd}" in deck
    assert "vclk clk 0 pwl(0 {l_clk*vdd} {tm-tr/2} {l_clk*vdd} {tm+tr/2} {(1-l_clk)*vdd})" in deck
    assert windows == [[round(0.01 / 0.6 + 2.5 + 0.02, 3)]]


# the search's loop, run by ngspice on a resistor with made-up criteria of x

BISECTION = """bisection of made-up trials
v1 a 0 1
r1 a 0 1k
.param x=0
.control
setplot const
{lines}
echo ts: runs 0 0 $&runs
.endc
.end
"""


def bisect(tmp_path, criteria, near="0"):
    """Results of one slew's search from -1 to 1 ns over trials that work where each criterion (an
    ngspice expression of x in ns and of fine, 1 in a run with the fine ceiling) holds, with near
    another such expression, and the runs: all of them and those with the fine ceiling."""
    lines = [f"let {name} = 0" for name in ("x", "k", "lo", "hi", "ref", "works", "bracket", "count", "moved",
                                             "near", "refined", "again", "runs", "fine_runs", "top_0")]
    for number, criterion in enumerate(criteria):
        works = ["  let runs = runs + 1", "  let ns = x * 1e9", "  let fine = length(time) gt 1000",
                 "  let fine_runs = fine_runs + fine", f"  let works = {criterion}", f"  let near = {near}",
                 "  let moved = 1e-10"]
        lines += sequential._bisection(number, 0, -1.0, 1.0, 8, "10n", works)
    deck = BISECTION.format(lines="\n".join(lines)).replace("echo ts: runs 0 0 $&runs",
                                                            "echo ts: runs 0 0 $&runs\necho ts: fine_runs 0 0 $&fine_runs")
    found = run.read(spice.launch(deck, tmp_path),
                     sequential._grid(criteria, (0.01,)) | {("runs", 0, 0), ("fine_runs", 0, 0)})
    return found, (found.pop(("runs", 0, 0)), found.pop(("fine_runs", 0, 0)))


@pytest.mark.parametrize("criteria, runs", [(("ns ge 0.51", "ns ge 0.3"), 14), (("ns ge 0.3", "ns ge 0.51"), 20)])
def test_search_keeps_the_largest_trial_either_order(tmp_path, criteria, runs):
    found, counted = bisect(tmp_path, criteria)
    # 0.51 ns lies just past the grid point 0.5078125 ns, so the next one, 0.515625 ns, is the least that works
    assert sequential._searched(None, "t", criteria, (0.01,), found) == pytest.approx([0.515625])
    # the first trial takes its reference, its bracket and 8 steps; the later one at 0.3 ns stops
    # after the step that brings its upper end to 0.5 ns, and the later one at 0.51 ns takes all 8
    assert counted == (runs, 0)


def test_search_on_a_grid_point(tmp_path):
    found, _ = bisect(tmp_path, ("ns ge 0.5078125",))
    assert sequential._searched(None, "t", (0,), (0.01,), found) == pytest.approx([0.5078125])


def test_later_trial_follows_the_whole_bisection(tmp_path):
    """A later trial that works from 0.3 to 0.4 ns and from 0.6 ns on, above the first trial's
    0.203125 ns, gives what its bisection alone gives: 0.6015625 ns after failing at 0.5, 0.5625
    and 0.59375 ns, though it works at 0.3 ns."""
    found, _ = bisect(tmp_path, ("ns ge 0.2", "((ns ge 0.3) and (ns le 0.4)) or (ns ge 0.6)"))
    assert sequential._searched(None, "t", (0, 1), (0.01,), found) == pytest.approx([0.6015625])
    alone, _ = bisect(tmp_path / "alone", ("((ns ge 0.3) and (ns le 0.4)) or (ns ge 0.6)",))
    assert alone[("w0", 0, 0)] == found[("w1", 0, 0)]


def test_search_takes_the_fine_run_near_a_criterion(tmp_path):
    """At 0.5 ns the run with the 20 ps ceiling fails and the one with the fine ceiling works; the
    run is near a criterion there, so the search takes the fine run's outcome after one fine run at
    the reference."""
    found, counted = bisect(tmp_path, ("(ns ge 0.51) or ((abs(ns - 0.5) lt 0.001) and fine)",),
                            near="abs(ns - 0.5) lt 0.001")
    assert sequential._searched(None, "t", (0,), (0.01,), found) == pytest.approx([0.5])
    assert counted == (12, 2)


def test_search_near_a_criterion_from_its_reference(tmp_path):
    """The reference run itself is near: it is run again with the fine ceiling, and no further
    reference run is needed."""
    found, counted = bisect(tmp_path, ("ns ge 0.3",), near="ns gt 0.99")
    assert sequential._searched(None, "t", (0,), (0.01,), found) == pytest.approx([0.3046875], abs=1e-6)
    assert counted == (11, 1)


def test_search_whose_fine_reference_fails_is_not_bracketed(tmp_path):
    found, _ = bisect(tmp_path, ("(ns ge 0.3) and not ((ns gt 0.99) and fine)",), near="abs(ns - 0.5) lt 0.001")
    trials = [types.SimpleNamespace(start=types.SimpleNamespace(describe=lambda: "made up"))]
    with pytest.raises(CharacterizeError, match="was not bracketed"):
        sequential._searched(None, "t", trials, (0.01,), found)


@pytest.mark.parametrize("criteria", [("ns ge 1.2", "ns ge 0.3"), ("ns ge 0.3", "ns ge 1.2"), ("ns ge -1.5",),
                                      ("ns ge 0.3", "ns ge -1.5")])
def test_search_without_a_bracket_fails(tmp_path, criteria):
    found, _ = bisect(tmp_path, criteria)
    trials = [types.SimpleNamespace(start=types.SimpleNamespace(describe=lambda: "made up")) for _ in criteria]
    with pytest.raises(CharacterizeError, match="was not bracketed"):
        sequential._searched(None, "t", trials, (0.01,), found)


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
