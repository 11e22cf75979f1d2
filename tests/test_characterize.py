import importlib
import json
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from timingstrip import ROOT, spice
from timingstrip.characterize import (CharacterizeError, datasheet, decks, energycheck, library, liberty, model,
                                      pulsecheck, run, sequential, verilog)
from timingstrip.characterize.model import Model

CASES = Path(__file__).parent / "cases"
TT = spice.CORNERS["tt_027C_1v80"]
SS = spice.CORNERS["ss_125C_1v60"]
SCHEMATIC = ROOT / "cells" / "shd_buf_x8.spice"
HDR_SCHEMATIC = ROOT / "cells" / "hdr_rcv_x2.spice"
# hdr_rcv_x2 has no LEF yet, so its area is a stand-in
HDR_AREA = 1.0


def shd_model(slews=(0.01, 0.05, 0.15, 0.5, 1.5), loads=(0.005, 0.03, 0.1, 0.25, 0.5), pulse_slews=(0.01, 0.05),
              **changes):
    """shd_buf_x8 as its module describes it, on the schematic's ports, with axes of the test's own."""
    found = model.from_module("shd_buf_x8", model.ports(SCHEMATIC, "shd_buf_x8"), 85.0816)
    return replace(found, slews=tuple(slews), loads=tuple(loads), pulse_slews=tuple(pulse_slews), **changes)


def hdr_model(**changes):
    """hdr_rcv_x2 from its module, which is not in cells.CELLS until its layout exists."""
    module = importlib.import_module("timingstrip.cells.hdr_rcv_x2")
    found = model.from_module("hdr_rcv_x2", model.ports(HDR_SCHEMATIC, "hdr_rcv_x2"), HDR_AREA, module)
    return replace(found, **changes)


# reading ngspice's output

GOOD = "banner\nts: d1 0 0 1.5e-10\nts: d1 0 1 2.5E-10\nnote: something\n"


def test_read_good():
    found = run.read(GOOD, run.grid(["d1"], 1, 2))
    assert found == {("d1", 0, 0): 1.5e-10, ("d1", 0, 1): 2.5e-10}


def test_read_missing_result():
    with pytest.raises(CharacterizeError, match="missing"):
        run.read("ts: d1 0 0 1.5e-10\n", run.grid(["d1"], 1, 2))


@pytest.mark.parametrize("line", [
    "Error: measure  d1_1_0_1  trig : out of interval",
    " meas tran d1_1_0_1 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1 failed!",
    "Error: &d1_1_0_1: no such variable.",
])
def test_read_failed_measure(line):
    with pytest.raises(CharacterizeError, match="ngspice reported"):
        run.read(GOOD + line + "\n", run.grid(["d1"], 1, 2))


@pytest.mark.parametrize("line", [
    "ts: d1 0 2",
    "ts: d1 0 2 abc",
    "ts: d1 0 x 1e-10",
    "ts: d1 0 2 1e-10 targ",
    "ts: d1 0 2 nan",
    "ts:",
])
def test_read_garbled_line(line):
    with pytest.raises(CharacterizeError):
        run.read(GOOD + line + "\n", run.grid(["d1"], 1, 3))


def test_read_unasked_and_repeated():
    with pytest.raises(CharacterizeError, match="not asked"):
        run.read(GOOD + "ts: d2 0 0 1e-10\n", run.grid(["d1"], 1, 2))
    with pytest.raises(CharacterizeError, match="twice"):
        run.read(GOOD + "ts: d1 0 0 1e-10\n", run.grid(["d1"], 1, 2))


# functions and senses

@pytest.mark.parametrize("function, pin, expected", [
    ("A", "A", "positive_unate"),
    ("!A", "A", "negative_unate"),
    ("(A & B) | C", "B", "positive_unate"),
    ("!(A | B)", "A", "negative_unate"),
    ("A ^ B", "A", "non_unate"),
])
def test_sense(function, pin, expected):
    inputs = sorted(set(re.findall(r"[A-Z]", function)))
    assert model.sense(function, pin, inputs) == expected


@pytest.mark.parametrize("function", ["A &", "(A | B", "A B", "& A", ""])
def test_garbled_function(function):
    with pytest.raises(CharacterizeError):
        model.sense(function, "A", ["A", "B"])


def test_function_names_no_input():
    with pytest.raises(CharacterizeError):
        model.sense("A & C", "A", ["A", "B"])


def test_ports_and_area(tmp_path):
    assert model.ports(SCHEMATIC, "shd_buf_x8") == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    with pytest.raises(CharacterizeError, match="missing"):
        model.ports(tmp_path / "none.spice", "shd_buf_x8")
    with pytest.raises(CharacterizeError, match="no subcircuit"):
        model.ports(SCHEMATIC, "nocell")
    lef = tmp_path / "x.lef"
    lef.write_text("MACRO x\n  SIZE 1.38 BY 5.44 ;\nEND x\n")
    assert model.area(lef, "x") == pytest.approx(7.5072)
    lef.write_text("MACRO x\n  SIZE 1.38 BY five ;\nEND x\n")
    with pytest.raises(CharacterizeError):
        model.area(lef, "x")


# picking the largest

def test_largest_either_order():
    assert library.largest([[1.0, 3.0], [2.0, 0.5]]) == 3.0
    assert library.largest([[3.0, 1.0], [0.5, 2.0]]) == 3.0
    with pytest.raises(CharacterizeError):
        library.largest([[]])


@pytest.mark.parametrize("values, expected", [
    ([[-1.0, -3.0], [-2.0, -0.5]], -0.5),
    ([[-0.5, -2.0], [-3.0, -1.0]], -0.5),
    ([[-0.2, 0.1], [-0.3, 0.0]], 0.1),
    ([[0.1, -0.2], [0.0, -0.3]], 0.1),
])
def test_largest_with_negatives(values, expected):
    assert library.largest(values) == expected


def fake_results(cell, corner, capacitance):
    """Results of one cell at one corner as the runner returns them, 2 x 2 tables."""
    flat = [[1.0, 1.0], [1.0, 1.0]]
    arc = {"cell_rise": flat, "cell_fall": flat, "rise_transition": flat, "fall_transition": flat,
           "supply_rise_pj": flat, "supply_fall_pj": flat, "input_rise_pf": capacitance,
           "input_fall_pf": capacitance, "window_ns": [[4.0, 4.0], [4.0, 4.0]]}
    pulse = {"slews_ns": [0.01], "width_ns": [0.6]}
    return {corner: {cell: {"arc_A_Y": arc, "leakage": {"leakage_nw": [2.0, 1.0]},
                            "pulse_A_Y_high": pulse, "pulse_A_Y_low": pulse}}}


@pytest.mark.parametrize("capacitance", [[[0.006, 0.007], [0.005, 0.006]], [[0.007, 0.006], [0.006, 0.005]]])
def test_pin_capacitance_is_the_largest(capacitance):
    shd = shd_model((0.01, 0.1), (0.01, 0.1), (0.01,))
    found = library.assemble([shd], fake_results("shd_buf_x8", TT.name, capacitance), TT)
    pin = found["cells"][0]["inputs"]["A"]
    assert pin["rise_capacitance"] == 0.007 and pin["fall_capacitance"] == 0.007


def test_energy_less_leakage_of_the_state_after():
    shd = shd_model((0.01, 0.1), (0.01, 0.1), (0.01,))
    found = library.assemble([shd], fake_results("shd_buf_x8", TT.name, [[0.006] * 2] * 2), TT)
    arc = found["cells"][0]["outputs"]["Y"]["arcs"][0]
    # A high after a rising Y leaks 1 nW, A low after a falling Y 2 nW, each over 4 ns
    assert arc["rise_power"][0][0] == pytest.approx(1.0 - 4e-6)
    assert arc["fall_power"][0][0] == pytest.approx(1.0 - 8e-6)


def test_missing_results_fail():
    shd = shd_model((0.01, 0.1), (0.01, 0.1), (0.01,))
    results = fake_results("shd_buf_x8", TT.name, [[0.006] * 2] * 2)
    del results[TT.name]["shd_buf_x8"]["pulse_A_Y_low"]
    with pytest.raises(CharacterizeError, match="low pulse"):
        library.assemble([shd], results, TT)
    with pytest.raises(CharacterizeError, match="no results"):
        library.assemble([shd], results, SS)
    del results[TT.name]["shd_buf_x8"]["leakage"]
    with pytest.raises(CharacterizeError, match="no leakage"):
        library.assemble([shd], results, TT)


# one ngspice process for each cell, arc or constraint, and corner

def fake_ngspice(calls):
    """ngspice stand-in; hdr_rcv_x2's delays are negative in the last of its five rows."""
    def execute(deck, corner, folder, cells=(), params=None, seed=1, timeout=None):
        calls.append((str(folder), deck.count("\ntran "), deck.count("\nop")))
        lines = []
        for name, i, j in re.findall(r"^echo ts: (\w+) (\d+) (\d+) ", deck, re.MULTILINE):
            value = {"d": 1e-10, "s": 1e-10, "e": -1e-13, "q": -1e-14, "u": 0.0, "y": corner.vdd,
                     "l": 1e-9, "b": 1, "w": 5e-10, "n": 1e-9}[name[0]]
            if name[0] == "d" and deck.startswith("char hdr_rcv_x2") and i == "4":
                value = -2e-11
            if name in ("u2", "q2"):
                value = corner.vdd if name == "u2" else 1e-14
            if name == "y2":
                value = 0.0
            lines.append(f"ts: {name} {i} {j} {value}")
        return "\n".join(lines) + "\n"
    return execute


def test_one_process_per_cell_arc_constraint_and_corner(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spice, "execute", fake_ngspice(calls))
    shd = shd_model()
    hdr = hdr_model()
    fill = Model("fill_2h", ("VGND", "VNB", "VPB", "VPWR"), 2.5024)
    results = run.characterize([shd, hdr, fill], [TT.name, SS.name], tmp_path, tmp_path, workers=2)

    # for shd_buf_x8 leakage, the arc A to Y, and the high and low pulse widths, at each corner;
    # for hdr_rcv_x2 leakage and the arc; none for the fill
    folders = sorted(folder for folder, _, _ in calls)
    assert len(folders) == len(set(folders)) == 12
    assert all("fill_2h" not in f for f in folders)
    assert sorted(Path(f).name for f in folders if "hdr_rcv_x2" in f) == ["arc_A_Y", "arc_A_Y", "leakage", "leakage"]
    by_job = {(Path(f).parent.name, Path(f).name): (trans, ops) for f, trans, ops in calls}
    assert by_job[("shd_buf_x8", "arc_A_Y")][0] == 2 * 5 * 5
    assert by_job[("hdr_rcv_x2", "arc_A_Y")][0] == 2 * 5 * 5
    assert by_job[("shd_buf_x8", "leakage")][1] == 2
    assert by_job[("hdr_rcv_x2", "leakage")][1] == 2
    assert set(results) == {TT.name, SS.name}

    # negative delays reach the library unchanged
    cell = library.assemble([shd, hdr, fill], results, SS)["cells"][1]
    arc = cell["outputs"]["Y"]["arcs"][0]
    assert arc["cell_rise"][-1] == pytest.approx([-0.02] * 5)
    assert arc["cell_fall"][0] == pytest.approx([0.1] * 5)


def test_a_failed_process_fails_the_run(monkeypatch, tmp_path):
    def broken(deck, corner, folder, cells=(), params=None, seed=1, timeout=None):
        raise spice.SpiceError("ngspice exit 1")
    monkeypatch.setattr(spice, "execute", broken)
    with pytest.raises(CharacterizeError, match="ngspice exit 1"):
        run.characterize([shd_model()], [TT.name], tmp_path, tmp_path, workers=1)


def test_output_off_its_rail_fails(monkeypatch, tmp_path):
    calls = []
    honest = fake_ngspice(calls)

    def short_window(deck, corner, folder, cells=(), params=None, seed=1, timeout=None):
        return honest(deck, corner, folder, cells).replace(f"ts: y1 0 0 {corner.vdd}", "ts: y1 0 0 1.0")
    monkeypatch.setattr(spice, "execute", short_window)
    with pytest.raises(CharacterizeError, match="not at its rail"):
        run.characterize([shd_model()], [TT.name], tmp_path, tmp_path, workers=1)


def test_no_edge_and_point_twice_in_a_deck():
    from test_sequential import settings_at_each_run

    shd = shd_model()
    runs = settings_at_each_run(decks.arc(shd, "A", "Y", "positive_unate", shd.slews, shd.loads, 1.8)[0])
    assert len(runs) == len(set(runs)) == 2 * 5 * 5
    runs = settings_at_each_run(decks.charge(lineload_model(), "A", (0.05, 0.3, 1.5), 1.8)[0])
    assert len(runs) == len(set(runs)) == 2 * 3


def test_arc_deck_ramps_and_thresholds():
    deck, windows = decks.arc(shd_model(), "A", "Y", "positive_unate", (0.06,), (0.25,), 1.8)
    assert "alterparam tr = 0.1n" in deck
    assert "val=0.9 rise=1 targ v(y) val=0.9 rise=1" in deck
    assert "val=0.36 rise=1 targ v(y) val=1.44 rise=1" in deck
    assert windows == [[decks.window_ns(shd_model(), 0.06, 0.25)]]
    assert windows[0][0] == pytest.approx(0.1 + 3.0 + 1.0)
    with pytest.raises(CharacterizeError, match="non_unate"):
        decks.arc(shd_model(), "A", "Y", "non_unate", (0.06,), (0.25,), 1.8)
    with pytest.raises(CharacterizeError, match="side inputs"):
        decks.arc(Model("nand", ("A", "B", "VGND", "VPWR", "Y"), 1.0, {"Y": "!(A&B)"}), "A", "Y",
                  "negative_unate", (0.06,), (0.25,), 1.8)


# step ceilings

def tran_lines(deck):
    return [line.strip() for line in deck.splitlines() if line.strip().startswith("tran ")]


def test_tran_line_has_its_ceiling():
    assert decks.tran("3.5n") == "tran 5p 3.5n 0 20p"
    assert decks.tran("$&stop", decks.FINE_CEILING_PS) == "tran 5p $&stop 0 5p"
    # below the step the step follows, as in the 1 ps run of the receiver's entry nearest zero
    assert decks.tran("3.5n", 1) == "tran 1p 3.5n 0 1p"


def test_every_deck_of_the_characteriser_has_a_ceiling():
    shd = shd_model((0.01, 1.5), (0.005, 0.5), (0.01, 0.05))
    edff = model.from_module("edff_x1", model.ports(ROOT / "cells" / "edff_x1.spice", "edff_x1"), 1.0)
    job = {j.name: j for j in run.jobs([edff], [TT.name])}
    found = {
        "arc": decks.arc(shd, "A", "Y", "positive_unate", shd.slews, shd.loads, 1.8)[0],
        "charge": decks.charge(lineload_model(), "A", (0.05, 1.5), 1.8)[0],
        "pulse": decks.pulse(shd, "A", "Y", "positive_unate", "low", shd.pulse_slews, shd.loads, 1.8, 0.05, 2.5, 8,
                             shd.nulled["low"]),
        "sequential arc": sequential.arc(edff, "CLK", job["arc_CLK"].trials, (0.01,), (0.005,), 1.8, 2.5)[0],
        "search": sequential.search(edff, "t", job["setup_CLK_IQ_rise"].trials, (0.01, 0.05), 0.002, 1.8, 2.5,
                                    -1.0, 1.0),
        "leakage": sequential.leakage(edff, job["leakage"].trials, 1.8),
    }
    for kind, deck in found.items():
        lines = tran_lines(deck)
        assert lines and all(re.fullmatch(r"tran 5p \S+ 0 (20|5)p", line) for line in lines), kind
    fine = {kind: sum(line.endswith(" 0 5p") for line in tran_lines(deck)) for kind, deck in found.items()}
    # the pulse's timing run at each slew, and in each search at each slew the reference and the
    # run near a criterion
    assert fine == {"arc": 0, "charge": 0, "pulse": 2, "sequential arc": 0, "search": 2 * 2 * 2, "leakage": 0}


# writers, on the small case

@pytest.fixture
def small():
    return json.loads((CASES / "liberty_small.json").read_text())


def test_liberty_round_trip(small):
    text = liberty.write(small, "python -m timingstrip lib")
    assert text.splitlines()[0] == "/* generated by python -m timingstrip lib; do not edit */"
    parsed = liberty.parse(text)
    cell = liberty.groups(parsed, "cell", "buf_small")[0]
    assert float(cell["attributes"]["area"]) == pytest.approx(10.0096)
    leaks = {g["attributes"]["when"]: float(g["attributes"]["value"]) for g in liberty.groups(cell, "leakage_power")}
    assert leaks == {"!A": 2.5, "A": 1.5}
    assert float(cell["attributes"]["cell_leakage_power"]) == pytest.approx(2.0)
    y = liberty.groups(cell, "pin", "Y")[0]
    timing = liberty.groups(y, "timing")[0]
    values = liberty.numbers(liberty.groups(timing, "cell_fall")[0]["attributes"]["values"][0])
    assert values == [[0.12, 0.32], [0.22, 0.42]]
    a = liberty.groups(cell, "pin", "A")[0]
    pulse = liberty.groups(liberty.groups(a, "timing")[0], "fall_constraint")[0]
    assert liberty.numbers(pulse["attributes"]["values"][0]) == [[0.35, 0.5]]
    fill = liberty.groups(parsed, "cell", "fill_small")[0]
    assert not liberty.groups(fill, "pin") and len(liberty.groups(fill, "pg_pin")) == 4


def test_liberty_without_cells(small):
    small["cells"] = []
    with pytest.raises(CharacterizeError):
        liberty.write(small, "python -m timingstrip lib")


@pytest.mark.parametrize("old, new", [
    ("\n}\n", "\n"),
    ('values ("0.400000, 0.450000")', "values"),
    ('delay_model : "table_lookup";', 'delay_model : "table_lookup"'),
    ('area : 10.0096;', 'area 10.0096;'),
])
def test_garbled_liberty(small, old, new):
    text = liberty.write(small, "python -m timingstrip lib")
    assert old in text
    with pytest.raises(CharacterizeError):
        liberty.parse(text.replace(old, new, 1))


def test_verilog_from_the_small_case(small):
    parsed = liberty.parse(liberty.write(small, "python -m timingstrip lib"))
    text = verilog.module(liberty.groups(parsed, "cell", "buf_small")[0], 0.2, "python -m timingstrip verilog")
    assert text.splitlines()[0] == "// generated by python -m timingstrip verilog; do not edit"
    # smallest slew at the load nearest 0.2 pF
    assert "(A => Y) = (0.300, 0.320);" in text
    assert "buf (Y, A);" in text
    near = verilog.module(liberty.groups(parsed, "cell", "buf_small")[0], 0.0, "x")
    assert "(A => Y) = (0.100, 0.120);" in near


def test_verilog_refuses_a_negative_entry(small):
    small["cells"][0]["outputs"]["Y"]["arcs"][0]["cell_rise"][0][1] = -0.01
    parsed = liberty.parse(liberty.write(small, "x"))
    with pytest.raises(CharacterizeError, match="not positive"):
        verilog.module(liberty.groups(parsed, "cell", "buf_small")[0], 0.2, "x")


def test_datasheet_from_the_small_case(small):
    parsed = liberty.parse(liberty.write(small, "x"))
    text = datasheet.write([parsed], {"buf_small": 0.2}, "the test's run", "python -m timingstrip datasheet")
    assert text.splitlines()[0] == ".. generated by python -m timingstrip datasheet; do not edit"
    assert "written by the test's run" in text
    assert re.search(r"A to Y delay fall, 0.01 ns slew, 0.2 pF \(ns\)\n\s+- 0.320\n", text)


# the receiver's tables, on the case tests/cases/liberty_hdr.json

@pytest.fixture
def receiver():
    return json.loads((CASES / "liberty_hdr.json").read_text())


def test_liberty_round_trip_with_negatives(receiver):
    parsed = liberty.parse(liberty.write(receiver, "x"))
    timing = liberty.groups(liberty.groups(liberty.groups(parsed, "cell", "hdr_rcv_x2")[0], "pin", "Y")[0], "timing")[0]
    arc = receiver["cells"][0]["outputs"]["Y"]["arcs"][0]
    for kind in ("cell_rise", "cell_fall"):
        index, values = liberty.table(timing, kind)
        assert index == [arc["slews"], arc["loads"]]
        assert values == arc[kind]
    assert liberty.table(timing, "cell_fall")[1][2] == [-0.15, -0.112, -0.004]


@pytest.mark.parametrize("old, new, message", [
    ('index_1 ("0.010000, 0.800000, 2.500000")', 'index_1 ("0.010000, 2.500000, 0.800000")', "does not rise"),
    ('"0.039000, 0.054000, 0.127000"', '"0.039000, 0.054000"', "do not fill"),
    ('"0.039000, 0.054000, 0.127000"', '"0.039000, 0.054000, -"', "not a number"),
])
def test_garbled_table(receiver, old, new, message):
    text = liberty.write(receiver, "x")
    assert old in text
    parsed = liberty.parse(text.replace(old, new))
    timing = liberty.groups(liberty.groups(liberty.groups(parsed, "cell", "hdr_rcv_x2")[0], "pin", "Y")[0], "timing")[0]
    with pytest.raises(CharacterizeError, match=message):
        liberty.table(timing, "cell_fall")


def test_verilog_specify_from_the_positive_entry(receiver):
    parsed = liberty.parse(liberty.write(receiver, "x"))
    cell = liberty.groups(parsed, "cell", "hdr_rcv_x2")[0]
    # smallest slew at the design load of 0.01 pF; the largest slew's entries are negative
    text = verilog.module(cell, 0.01, "x")
    assert "(A => Y) = (0.139, 0.054);" in text
    assert "// smallest slew, 0.01 pF" in text

    receiver["cells"][0]["outputs"]["Y"]["arcs"][0]["cell_fall"][0][1] = -0.002
    parsed = liberty.parse(liberty.write(receiver, "x"))
    with pytest.raises(CharacterizeError, match="cell_fall at the smallest slew and 0.01 pF is -0.002, not positive"):
        verilog.module(liberty.groups(parsed, "cell", "hdr_rcv_x2")[0], 0.01, "x")


def test_verilog_each_cell_at_its_own_load(small, receiver):
    small["cells"].append(receiver["cells"][0])
    parsed = liberty.parse(liberty.write(small, "x"))
    found = verilog.modules(parsed, {"buf_small": 0.2, "hdr_rcv_x2": 0.002, "fill_small": None}, "x")
    assert "(A => Y) = (0.300, 0.320);" in found["buf_small"]
    assert "(A => Y) = (0.099, 0.039);" in found["hdr_rcv_x2"]
    assert "specify" not in found["fill_small"]
    with pytest.raises(CharacterizeError, match="hdr_rcv_x2: the cell has timing arcs but no design load"):
        verilog.modules(parsed, {"buf_small": 0.2, "fill_small": None}, "x")


def test_datasheet_with_the_receiver(receiver):
    parsed = liberty.parse(liberty.write(receiver, "x"))
    figures = datasheet.thresholds(CASES / "hdr_thresholds.toml")
    text = datasheet.write([parsed], {"hdr_rcv_x2": 0.01}, "the test's run", "x", figures)
    assert re.search(r"A to Y delay rise, 0.01 ns slew, 0.01 pF \(ns\)\n\s+- 0.139\n", text)
    assert "\n     - -0.150\n" in text
    assert "Entries below zero" in text
    assert "come from the test's threshold run." in text
    assert re.search(r"A at VM- to Y at 50 %, falling \(ns\)\n\s+- 0.250\n", text)

    # 80.355 um of chain over 42.44 um of shd_buf_x8 and 48.65 um of hdr_rcv_x2
    assert re.search(r"tapered chain of 1, 3.2, 10.5 and 34 kit units\n\s+- 80.4\n\s+- 0.88\n", text)
    assert re.search(r"six-stage tapered buffer\n\s+- 4400\n\s+- 2.3 \(as printed\)", text)
    assert re.search(r"hdr_rcv_x2\n\s+- 48.7\n", text)

    # without threshold figures the tables stay and the threshold table is left out
    text = datasheet.write([parsed], {"hdr_rcv_x2": 0.01}, "the test's run", "x")
    assert "VM+" not in text and "total transistor width" in text
    with pytest.raises(CharacterizeError, match="no design load"):
        datasheet.write([parsed], {}, "the test's run", "x")


def test_datasheet_without_the_receiver(small):
    parsed = liberty.parse(liberty.write(small, "x"))
    text = datasheet.write([parsed], {"buf_small": 0.2}, "the test's run", "x")
    assert "hdr_rcv_x2" not in text and "total transistor width" not in text and "below zero" not in text
    figures = datasheet.thresholds(CASES / "hdr_thresholds.toml")
    with pytest.raises(CharacterizeError, match="not in the Liberty files"):
        datasheet.write([parsed], {"buf_small": 0.2}, "the test's run", "x", figures)



def test_thresholds_from_a_run(tmp_path):
    corners = ["tt_027C_1v80", "ss_125C_1v60"]
    text = datasheet.thresholds_from_run(CASES / "signoff_spec", corners, "the test's run", "x")
    path = tmp_path / "thresholds.toml"
    path.write_text(text)
    run_name, figures = datasheet.thresholds(path)
    assert run_name == "the test's run"
    assert figures["tt_027C_1v80"] == {"vm_rise_v": 0.61, "vm_fall_v": 1.1, "delay_rise_ns": 0.33, "delay_fall_ns": 0.18}
    assert figures["ss_125C_1v60"] == {"vm_rise_v": 0.55, "vm_fall_v": 1.05, "delay_rise_ns": 0.48, "delay_fall_ns": 0.29}


def test_thresholds_from_a_broken_run(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(CASES / "signoff_spec", spec)
    corners = ["tt_027C_1v80", "ss_125C_1v60"]
    with pytest.raises(CharacterizeError, match="hdr_dc"):
        datasheet.thresholds_from_run(spec, corners + ["ff_n40C_1v95"], "r", "x")
    log = spec / "hdr_slow" / "ss_125C_1v60" / "run.log"
    log.write_text(log.read_text().replace("from_vm_fall_ns = 0.29", "from_vm_fall_ns = abc"))
    with pytest.raises(CharacterizeError, match="not a number"):
        datasheet.thresholds_from_run(spec, corners, "r", "x")
    log.write_text("from_vm_rise_ns = 0.48\n")
    with pytest.raises(CharacterizeError, match="from_vm_fall_ns"):
        datasheet.thresholds_from_run(spec, corners, "r", "x")


@pytest.mark.parametrize("old, new, message", [
    ("vm_fall_v = 1.1\n", "", "needs exactly"),
    ("delay_rise_ns = 0.2", "delay_rise_ns = \"0.2\"", "not a number"),
    ("delay_rise_ns = 0.2", "delay_rise_ns = nan", "not a number"),
    ("delay_rise_ns = 0.2", "delay_rise_ns = 0.2\nslew_ns = 0.6", "needs exactly"),
    ('run = "the test\'s threshold run"\n', "", "no run"),
    ("[tt_027C_1v80]", "[tt_027C_1v80", "cannot read"),
])
def test_garbled_thresholds(tmp_path, old, new, message):
    text = (CASES / "hdr_thresholds.toml").read_text()
    assert old in text
    path = tmp_path / "figures.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CharacterizeError, match=message):
        datasheet.thresholds(path)
    with pytest.raises(CharacterizeError, match="cannot read"):
        datasheet.thresholds(tmp_path / "none.toml")


def test_thresholds_at_every_corner(receiver):
    parsed = liberty.parse(liberty.write(receiver, "x"))
    receiver["name"] = "hdr__ss_125C_1v60"
    receiver["corner"] = {"name": "ss_125C_1v60", "process": "ss", "vdd": 1.6, "temp": 125}
    slow = liberty.parse(liberty.write(receiver, "x"))
    figures = datasheet.thresholds(CASES / "hdr_thresholds.toml")
    with pytest.raises(CharacterizeError, match="missing at ss_125C_1v60"):
        datasheet.write([parsed, slow], {"hdr_rcv_x2": 0.01}, "the test's run", "x", figures)
    run_name, by_corner = figures
    both = (run_name, {**by_corner, "ss_125C_1v60": by_corner["tt_027C_1v80"]})
    assert "VM+" in datasheet.write([parsed, slow], {"hdr_rcv_x2": 0.01}, "the test's run", "x", both)
    with pytest.raises(CharacterizeError, match="at tt_027C_1v80, which no Liberty file holds"):
        datasheet.write([slow], {"hdr_rcv_x2": 0.01}, "the test's run", "x", both)


def test_system_widths_from_the_netlists(tmp_path):
    widths = datasheet.system_widths()
    assert widths["chain"] == pytest.approx((1 + 3.2 + 10.5 + 34) * (0.65 + 1.0))
    # hdr_rcv_x2: QU, QD, the arming latch, the delay element, the steering gate and the keeper
    qu_qd = 0.65 * 9 + 0.42 * 2 + 0.42 * 3 + 1 * 10
    latch = 2 + 2 + 0.42 + 0.42 + 2 + 2 + 0.42 + 0.42
    delay = 0.42 + 0.42 + 0.65 + 1
    steering = 3 * 0.65 * 3 + 2 + 6 + 3
    keeper = 4 * 0.42
    assert widths["hdr_rcv_x2"] == pytest.approx(qu_qd + latch + delay + steering + keeper)
    with pytest.raises(CharacterizeError, match="schematic missing"):
        datasheet.system_widths(tmp_path)


# the receiver's slew axis against the driver's slowest edge

def test_hdr_slews_reach_the_shd_transition_at_ss(tmp_path):
    committed = ROOT / "lib" / "timingstrip__ss_125C_1v60.lib"
    slowest = library.largest(liberty.transitions(liberty.read(committed), "shd_buf_x8"))
    assert slowest == pytest.approx(0.632679)
    assert max(hdr_model().slews) >= slowest

    with pytest.raises(CharacterizeError, match="Liberty missing"):
        liberty.read(tmp_path / "timingstrip__ss_125C_1v60.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(committed.read_text().replace("rise_transition (", "rise_transition ", 1))
    with pytest.raises(CharacterizeError, match="garbled.lib"):
        liberty.read(garbled)
    cut = tmp_path / "cut.lib"
    cut.write_text(committed.read_text()[:len(committed.read_text()) // 2])
    with pytest.raises(CharacterizeError, match="ends early"):
        liberty.read(cut)
    with pytest.raises(CharacterizeError, match="0 cells named nocell"):
        liberty.transitions(liberty.read(committed), "nocell")


# negative delays from ngspice's own measure

MEASURE = """negative delay
va a 0 pwl(0 0 1n 0 2n 1.8)
vy y 0 pwl(0 0 {start}n 0 {end}n {top})
.control
tran 5p 4n
{line}
echo ts: d1 0 0 $&d1_0_0
.endc
.end
"""


@pytest.mark.parametrize("start, end, expected", [(0.8, 1.2, -0.5), (1.6, 2.0, 0.3)])
def test_delay_measure_keeps_its_sign(tmp_path, start, end, expected):
    line = decks.delay("d1_0_0", "a", "rise", "y", "rise", 0.9)
    output = spice.launch(MEASURE.format(start=start, end=end, top=1.8, line=line), tmp_path)
    found = run.read(output, run.grid(["d1"], 1, 1))
    assert found[("d1", 0, 0)] * 1e9 == pytest.approx(expected, abs=1e-6)


def test_delay_measure_without_a_crossing_fails(tmp_path):
    line = decks.delay("d1_0_0", "a", "rise", "y", "rise", 0.9)
    output = spice.launch(MEASURE.format(start=0.8, end=1.2, top=0.5, line=line), tmp_path)
    with pytest.raises(CharacterizeError, match="ngspice reported"):
        run.read(output, run.grid(["d1"], 1, 1))


# internal energy and leakage against a second simulation

SECOND = """second energy and leakage of shd_buf_x8
va a 0 pwl(0 0 1n 0 {rise_end}n {vdd} 21n {vdd} {fall_end}n 0)
xdut a 0 0 vpwr vpwr y shd_buf_x8
cl y 0 {load}p
vpwr vpwr 0 {vdd}
.control
tran 5p 41n
meas tran q_rise integ i(vpwr) from=0.9n to=20.9n
meas tran q_fall integ i(vpwr) from=20.9n to=40.9n
meas tran y_low find v(y) at=0.9n
meas tran y_high find v(y) at=20.9n
dc va 0 {vdd} {vdd}
let leak_low = -i(vpwr)[0] * {vdd}
let leak_high = -i(vpwr)[1] * {vdd}
echo leak_low = $&leak_low
echo leak_high = $&leak_high
.endc
.end
"""


def test_energy_and_leakage_against_a_second_simulation(tmp_path):
    """One point of the characteriser on the schematic at tt, against one long run with 20 ns per
    edge and a .dc sweep for leakage. The edges' internal energies differ by about 6 % here, more
    than twice the tolerance, so a swap of rise_power and fall_power fails as well as a halved
    energy or the load's C V^2 put on the wrong edge."""
    slew, load, vdd = 0.05, 0.25, TT.vdd
    shd = shd_model((slew,), (load,), (), pulse=())
    arc = run.execute(run.Job("shd_buf_x8", "arc", TT.name, "A", "Y"), shd, TT, tmp_path / "arc", SCHEMATIC)
    leak = run.execute(run.Job("shd_buf_x8", "leakage", TT.name), shd, TT, tmp_path / "leak", SCHEMATIC)
    cell = library.assemble([shd], {TT.name: {"shd_buf_x8": {"arc_A_Y": arc, "leakage": leak}}}, TT)["cells"][0]

    ramp = decks.ramp_ns(slew)
    deck = SECOND.format(vdd=vdd, load=load, rise_end=1 + ramp, fall_end=21 + ramp)
    second = spice.run(deck, TT, tmp_path / "second", [SCHEMATIC],
                       expect=["q_rise", "q_fall", "y_low", "y_high", "leak_low", "leak_high"])

    leakage = dict(cell["leakage"])
    assert leakage["!A"] == pytest.approx(second["leak_low"] * 1e9, rel=0.01)
    assert leakage["A"] == pytest.approx(second["leak_high"] * 1e9, rel=0.01)
    assert leakage["!A"] > 1.5 * leakage["A"]

    rise = (-second["q_rise"] * vdd - load * 1e-12 * vdd * (second["y_high"] - second["y_low"])
            - second["leak_high"] * 20e-9) * 1e12
    fall = (-second["q_fall"] * vdd - second["leak_low"] * 20e-9) * 1e12
    table = cell["outputs"]["Y"]["arcs"][0]
    print(f"rise {table['rise_power'][0][0]:.4f} against {rise:.4f} pJ, fall {table['fall_power'][0][0]:.4f} against {fall:.4f} pJ, leakage {leakage} against {second['leak_low']*1e9:.4f} {second['leak_high']*1e9:.4f} nW")
    assert table["rise_power"][0][0] == pytest.approx(rise, rel=0.02)
    assert table["fall_power"][0][0] == pytest.approx(fall, rel=0.02)
    assert abs(rise - fall) > 0.04 * rise
    # the load's share is four times the internal energy at this point
    assert load * vdd * vdd > 2 * rise


# pulse widths

def test_pulse_widths_from_the_small_case(small):
    text = liberty.write(small, "x")
    assert pulsecheck.widths(text, "buf_small", "A") == (0.01, 0.4, 0.35)
    with pytest.raises(CharacterizeError, match="cells named"):
        pulsecheck.widths(text, "nocell", "A")
    del small["cells"][0]["inputs"]["A"]["pulse"]
    with pytest.raises(CharacterizeError, match="min_pulse_width"):
        pulsecheck.widths(liberty.write(small, "x"), "buf_small", "A")


def test_pulse_check_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(CharacterizeError, match="SIGNOFF_"):
        pulsecheck.main(["shd_buf_x8"])


# energy check with a long window

def test_energy_check_reads_the_small_case(small):
    text = liberty.write(small, "x")
    energy, leakage = energycheck.stated(text, "buf_small", "A", "Y")
    arc = small["cells"][0]["outputs"]["Y"]["arcs"][0]
    assert energy == {"rise": arc["rise_power"][0][0], "fall": arc["fall_power"][0][0]}
    assert set(leakage) == {(0,), (1,)}
    with pytest.raises(CharacterizeError, match="cells named"):
        energycheck.stated(text, "nocell", "A", "Y")
    with pytest.raises(CharacterizeError):
        energycheck.stated(text.replace("rise_power", "rise_pover"), "buf_small", "A", "Y")
    with pytest.raises(CharacterizeError):
        energycheck.stated(text[: len(text) // 2], "buf_small", "A", "Y")


def test_energy_ratios_keep_each_edge():
    # unequal energies in both orders, so that a swap of the edges would show
    assert energycheck.ratios({"rise": 0.2, "fall": 0.1}, {"rise": 0.21, "fall": 0.09}) == \
        pytest.approx({"rise": 1.05, "fall": 0.9})
    assert energycheck.ratios({"rise": 0.1, "fall": 0.2}, {"rise": 0.09, "fall": 0.21}) == \
        pytest.approx({"rise": 0.9, "fall": 1.05})
    with pytest.raises(CharacterizeError, match="long run"):
        energycheck.ratios({"rise": 0.0, "fall": 0.2}, {"rise": 0.1, "fall": 0.2})


def test_energy_check_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(CharacterizeError, match="SIGNOFF_"):
        energycheck.main(["hdr_rcv_x2"])


def test_signoff_environment_garbled_and_liberty_missing(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_CORNER", "tt_027C_1v80"), ("SIGNOFF_VDD", "1.8V"), ("SIGNOFF_HEADER", "h"),
                        ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    with pytest.raises(CharacterizeError, match="SIGNOFF_"):
        run.signoff_environment()
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert run.signoff_environment()[:2] == ("tt_027C_1v80", 1.8)
    with pytest.raises(CharacterizeError, match="Liberty missing"):
        run.built_liberty(str(tmp_path / "lib_{corner}.lib"), "tt_027C_1v80")


def test_stated_width_is_the_longer_of_the_two():
    assert run.stated_width(0.6, 1.391) == 1.4
    assert run.stated_width(1.391, 0.6) == 1.4
    assert run.stated_width(0.6, 1.396) == 1.41
    assert run.stated_width(0.6, 0.0) == 0.61
    with pytest.raises(CharacterizeError):
        run.stated_width(0.0, 1.0)


def test_pulse_search_at_ss_is_just_past_its_limits(monkeypatch, tmp_path):
    """The search on the schematic at ss, then pulses just either side of the shortest full pulse
    and of the nulling time. At tt the schematic has no full high pulse (a listed miss), so ss is
    used."""
    monkeypatch.setattr(run, "PULSE_TRIES", 6)
    step = (run.PULSE_LONGEST_NS - 0.05) / 2 ** 6
    shd = shd_model((0.01,), (0.005, 0.5), (0.01,))
    found = run.execute(run.Job("shd_buf_x8", "pulse", SS.name, "A", "Y", "low"), shd, SS, tmp_path / "search",
                        SCHEMATIC)
    full, null, width = found["full_ns"][0], found["null_ns"][0], found["width_ns"][0]
    assert 0.2 < full < null < width < run.PULSE_LONGEST_NS

    widths = (full, full - step, width, null - 0.01)
    body = decks.pulse_check(shd, "A", "Y", "positive_unate", "low", 0.01, widths, shd.loads, SS.vdd, shd.nulled["low"])
    output = spice.execute("pulse check\n" + body, SS, tmp_path / "check", [SCHEMATIC])
    result = run.read(output, run.grid(["full_low", "nulled_low"], 4, 1))
    assert [result[("full_low", k, 0)] for k in range(4)] == [1, 0, 1, 1]
    assert [result[("nulled_low", k, 0)] for k in range(4)] == [0, 0, 1, 0]


def test_a_cell_without_its_liberty_attributes_fails(monkeypatch):
    from types import SimpleNamespace

    bare = SimpleNamespace(FUNCTIONS={"Y": "A"}, SLEWS_NS=(0.01, 0.1), LOADS_PF=(0.01, 0.1))
    monkeypatch.setattr(model.cells, "module", lambda name: bare)
    with pytest.raises(CharacterizeError, match="SETTLE_NS"):
        model.from_module("bare", ("A", "VGND", "VPWR", "Y"), 1.0)
    bare.SETTLE_NS = 3.0
    bare.PULSE_WIDTH = ("A",)
    with pytest.raises(CharacterizeError, match="PULSE_SLEWS_NS"):
        model.from_module("bare", ("A", "VGND", "VPWR", "Y"), 1.0)


# hdr_rcv_x2 on its schematic

# the tests of the fixture below share one worker, so that it runs once
HDR_AT_TT = pytest.mark.xdist_group("hdr_at_tt")


@pytest.fixture(scope="module")
def hdr_at_tt(tmp_path_factory):
    """The arc and leakage of hdr_rcv_x2 on the schematic at tt, on the module's own axes."""
    folder = tmp_path_factory.mktemp("hdr_tt")
    hdr = hdr_model()
    arc = run.execute(run.Job("hdr_rcv_x2", "arc", TT.name, "A", "Y"), hdr, TT, folder / "arc", HDR_SCHEMATIC)
    leak = run.execute(run.Job("hdr_rcv_x2", "leakage", TT.name), hdr, TT, folder / "leak", HDR_SCHEMATIC)
    return hdr, arc, leak


def nearest_zero(arc):
    """(kind, slew index, load index) of the cell_rise or cell_fall entry nearest zero."""
    entries = [(kind, i, j) for kind in ("cell_rise", "cell_fall")
               for i, row in enumerate(arc[kind]) for j in range(len(row))]
    return min(entries, key=lambda entry: abs(arc[entry[0]][entry[1]][entry[2]]))


def test_nearest_zero_either_order():
    assert nearest_zero({"cell_rise": [[0.3, -0.02]], "cell_fall": [[0.05, 0.1]]}) == ("cell_rise", 0, 1)
    assert nearest_zero({"cell_rise": [[-0.02, 0.3]], "cell_fall": [[0.1, 0.05]]}) == ("cell_rise", 0, 0)
    assert nearest_zero({"cell_rise": [[0.3, 0.2]], "cell_fall": [[0.1, -0.01]]}) == ("cell_fall", 0, 1)


@HDR_AT_TT
def test_hdr_liberty_on_the_schematic(hdr_at_tt):
    hdr, arc, leak = hdr_at_tt
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        print(kind)
        for slew, row in zip(hdr.slews, arc[kind]):
            print(f"  {slew:5}: " + " ".join(f"{v:8.4f}" for v in row))
    found = library.assemble([hdr], {TT.name: {"hdr_rcv_x2": {"arc_A_Y": arc, "leakage": leak}}}, TT)
    parsed = liberty.parse(liberty.write(found, "x"))
    cell = liberty.groups(parsed, "cell", "hdr_rcv_x2")[0]
    assert all(float(g["attributes"]["value"]) > 0 for g in liberty.groups(cell, "leakage_power"))
    assert all(v > 0 for kind in ("rise_power", "fall_power") for row in found["cells"][0]["outputs"]["Y"]["arcs"][0][kind]
               for v in row)

    # specify from the smallest slew at the design load of 0.01 pF, the third column
    text = verilog.module(cell, 0.01, "x")
    assert f"(A => Y) = ({arc['cell_rise'][0][2]:.3f}, {arc['cell_fall'][0][2]:.3f});" in text
    assert "hdr_rcv_x2\n----------" in datasheet.write([parsed], {"hdr_rcv_x2": 0.01}, "the test's run", "x")


def test_hdr_arc_at_ss(tmp_path):
    """The arc at the table's extreme slews and loads on the schematic at ss, with every edge's
    output on its rails at both ends of its window."""
    hdr = hdr_model()
    corners = replace(hdr, slews=(hdr.slews[0], hdr.slews[-1]), loads=(hdr.loads[0], hdr.loads[-1]))
    arc = run.execute(run.Job("hdr_rcv_x2", "arc", SS.name, "A", "Y"), corners, SS, tmp_path, HDR_SCHEMATIC)
    print(f"cell_rise {arc['cell_rise']}, cell_fall {arc['cell_fall']} ns")
    for kind in ("cell_rise", "cell_fall"):
        assert all(row[0] < row[1] for row in arc[kind])


@HDR_AT_TT
def test_step_size_at_the_entry_nearest_zero(hdr_at_tt, tmp_path):
    """The entry nearest zero again with a 1 ps step, within the rebuilt check's 0.5 ps."""
    hdr, arc, _ = hdr_at_tt
    kind, i, j = nearest_zero(arc)
    point = replace(hdr, slews=(hdr.slews[i],), loads=(hdr.loads[j],))
    fine = run.execute(run.Job("hdr_rcv_x2", "arc", TT.name, "A", "Y"), point, TT, tmp_path, HDR_SCHEMATIC,
                       ceiling_ps=1)
    print(f"{kind} at {hdr.slews[i]} ns and {hdr.loads[j]} pF: {arc[kind][i][j] * 1e3:.3f} ps with a "
          f"{decks.CEILING_PS} ps ceiling, {fine[kind][0][0] * 1e3:.3f} ps with 1 ps")
    assert abs(fine[kind][0][0] - arc[kind][i][j]) < 0.5e-3


@HDR_AT_TT
def test_entry_nearest_zero_is_inside_the_table(hdr_at_tt):
    _, arc, _ = hdr_at_tt
    kind, i, j = nearest_zero(arc)
    column = [row[j] for row in arc[kind]]
    value = column[i]
    neighbours = column[max(i - 1, 0):i + 2]
    assert value == 0 or any((v > 0) != (value > 0) for v in neighbours)


SECOND_CROSSINGS = """second crossings of hdr_rcv_x2
.param level=0
va a 0 pwl(0 {{level*vdd}} 0.5n {{level*vdd}} {ramp_end}n {{(1-level)*vdd}})
xdut a 0 0 vpwr vpwr y hdr_rcv_x2
cl y 0 {load}p
vpwr vpwr 0 {{vdd}}
{options}
.control
tran 1p {stop}n
meas tran a_rise when v(a)={half} rise=1
meas tran y_rise when v(y)={half} rise=1
alterparam level = 1
reset
tran 1p {stop}n
meas tran a_fall when v(a)={half} fall=1
meas tran y_fall when v(y)={half} fall=1
.endc
.end
"""


SLOW_POINT = pytest.mark.xdist_group("hdr_slow_point")


@pytest.fixture(scope="module")
def slow_point(tmp_path_factory):
    """The characteriser at a point past the table, at 2.5 ns of slew, and the crossings of A and Y
    read one by one in a second run with a 1 ps step. Each edge starts from the DC state, as in the
    characteriser, and not from the state that the other edge leaves."""
    folder = tmp_path_factory.mktemp("slow_point")
    slew, load, vdd = 2.5, 0.002, TT.vdd
    point = hdr_model(slews=(slew,), loads=(load,))
    arc = run.execute(run.Job("hdr_rcv_x2", "arc", TT.name, "A", "Y"), point, TT, folder / "arc", HDR_SCHEMATIC)
    ramp = decks.ramp_ns(slew)
    deck = SECOND_CROSSINGS.format(ramp_end=0.5 + ramp, load=load, half=vdd / 2, stop=0.5 + ramp + 3,
                                   options=decks.OPTIONS.format(abstol=vdd * 1e-9))
    second = spice.run(deck, TT, folder / "second", [HDR_SCHEMATIC], expect=["a_rise", "y_rise", "a_fall", "y_fall"])
    rise = (second["y_rise"] - second["a_rise"]) * 1e9
    fall = (second["y_fall"] - second["a_fall"]) * 1e9
    print(f"cell_rise {arc['cell_rise'][0][0]:.5f} against {rise:.5f} ns, cell_fall {arc['cell_fall'][0][0]:.5f} "
          f"against {fall:.5f} ns")
    return arc, rise, fall


@SLOW_POINT
def test_negative_delay_against_its_crossings(slow_point):
    arc, rise, fall = slow_point
    assert rise < -0.05
    assert arc["cell_rise"][0][0] == pytest.approx(rise, abs=0.5e-3)
    assert arc["cell_fall"][0][0] == pytest.approx(fall, abs=0.5e-3)


# listed miss: QD's hvt pull-up charges qd slowly while A falls through VM-, so on a slow falling
# edge Y passes 50 % after A does
@SLOW_POINT
@pytest.mark.xfail(reason="listed miss: the falling delay at 2.5 ns of slew is positive", strict=False)
def test_falling_delay_negative_at_the_slowest_slew(slow_point):
    _, _, fall = slow_point
    assert fall < -0.05


SETTLING = """settling of hdr_rcv_x2's arming latch
.param tr=0.1n
.param cload=0.01p
.param level=0
va a 0 pwl(0 {{level*vdd}} {start}n {{level*vdd}} {{{start}n+tr}} {{(1-level)*vdd}})
xdut a 0 0 vpwr vpwr y hdr_rcv_x2
cl y 0 {{cload}}
vpwr vpwr 0 {{vdd}}
{options}
.control
{body}
.endc
.end
"""


def test_hdr_window_holds_the_latch_at_ss(tmp_path):
    """sd, the arming latch's delayed node, must be within 5 % of its rail before each edge's
    window closes, on the schematic at ss and 125 C, at the table's extreme slews and loads."""
    hdr, vdd = hdr_model(), SS.vdd
    points = [(i, slew, j, load) for i, slew in ((0, hdr.slews[0]), (1, hdr.slews[-1]))
              for j, load in ((0, hdr.loads[0]), (1, hdr.loads[-1]))]
    body = []
    for i, slew, j, load in points:
        stop = decks.START_NS + decks.window_ns(hdr, slew, load)
        for edge, level, target, direction in ((1, 0, 0.95 * vdd, "rise"), (2, 1, 0.05 * vdd, "fall")):
            body += [f"alterparam tr = {decks.ramp_ns(slew):.6g}n", f"alterparam cload = {load}p",
                     f"alterparam level = {level}", "reset", f"tran {decks.STEP_PS}p {stop:.6g}n",
                     f"meas tran t{edge}_{i}_{j} when v(xdut.sd)={target:g} {direction}=last",
                     f"meas tran v{edge}_{i}_{j} find v(xdut.sd) at={stop - 0.001:.6g}n",
                     f"let left{edge}_{i}_{j} = {stop * 1e-9:.6g} - t{edge}_{i}_{j}",
                     f"echo ts: left{edge} {i} {j} $&left{edge}_{i}_{j}",
                     f"echo ts: end{edge} {i} {j} $&v{edge}_{i}_{j}"]
    deck = SETTLING.format(start=decks.START_NS, options=decks.OPTIONS.format(abstol=vdd * 1e-9), body="\n".join(body))
    found = run.read(spice.execute(deck, SS, tmp_path, [HDR_SCHEMATIC]), run.grid(["left1", "left2", "end1", "end2"], 2, 2))
    for i, slew, j, load in points:
        for edge in (1, 2):
            print(f"edge {edge}, slew {slew} ns, load {load} pF: sd settled "
                  f"{found[(f'left{edge}', i, j)] * 1e9:.3f} ns before the window closed")
    assert all(found[(f"left{e}", i, j)] > 0 for e in (1, 2) for i in (0, 1) for j in (0, 1))
    assert all(found[("end1", i, j)] > 0.95 * vdd and found[("end2", i, j)] < 0.05 * vdd for i in (0, 1) for j in (0, 1))


# lineload_x1: an input with no output, whose Liberty gives capacitance and leakage

def lineload_model():
    return model.from_module("lineload_x1", model.ports(ROOT / "cells" / "lineload_x1.spice", "lineload_x1"), 10.0096)


def test_a_load_cell_is_neither_physical_nor_timed():
    found = lineload_model()
    assert found.load and not found.physical and not found.outputs
    fill = Model("fill_2h", ("VGND", "VNB", "VPB", "VPWR"), 2.5024)
    assert fill.physical and not fill.load


def test_a_load_cell_needs_slews_and_settling(monkeypatch):
    module = importlib.import_module("timingstrip.cells.lineload_x1")
    monkeypatch.setattr(module, "SLEWS_NS", (0.1,))
    with pytest.raises(CharacterizeError, match="inputs alone needs SLEWS_NS"):
        lineload_model()


def test_load_cell_charge_and_leakage_processes(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spice, "execute", fake_ngspice(calls))
    found = lineload_model()
    results = run.characterize([found], [TT.name, SS.name], tmp_path, tmp_path, workers=2)
    folders = sorted(Path(f).name for f, _, _ in calls)
    assert folders == ["charge_A", "charge_A", "leakage", "leakage"]
    by_job = {Path(f).name: trans for f, trans, _ in calls}
    assert by_job["charge_A"] == 2 * len(found.slews)

    # 1e-14 C over the swing at every slew
    cell = library.assemble([found], results, TT)["cells"][0]
    assert cell["inputs"]["A"]["capacitance"] == pytest.approx(1e-14 / TT.vdd * 1e12)
    assert cell["outputs"] == {} and len(cell["leakage"]) == 2
    text = liberty.write(library.assemble([found], results, TT), "test")
    assert 'pin ("A")' in text and "timing ()" not in text


@pytest.mark.parametrize("rise", [[[0.013], [0.014], [0.012]], [[0.014], [0.012], [0.013]]])
def test_load_capacitance_is_the_largest_charge(rise):
    figures = run.charge_figures({("q1", i, 0): -r[0] * 1.8e-12 for i, r in enumerate(rise)}
                                 | {("q2", i, 0): 0.011 * 1.8e-12 for i in range(3)}, (0.05, 0.3, 1.5), 1.8, [[1]] * 3)
    entry = library.capacitance(figures, (0.05, 0.3, 1.5))
    assert entry["rise_capacitance"] == pytest.approx(0.014)
    assert entry["fall_capacitance"] == pytest.approx(0.011)


def test_load_charge_of_the_wrong_sign_fails():
    found = {("q1", 0, 0): 1e-14, ("q2", 0, 0): 1e-14}
    with pytest.raises(CharacterizeError, match="rise charge .* is not positive"):
        run.charge_figures(found, (0.05,), 1.8, [[1]])


def test_load_results_missing_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "execute", fake_ngspice([]))
    found = lineload_model()
    results = run.characterize([found], [TT.name], tmp_path, tmp_path, workers=1)
    del results[TT.name]["lineload_x1"]["charge_A"]
    with pytest.raises(CharacterizeError, match="no charge into A"):
        library.assemble([found], results, TT)


def test_datasheet_lists_a_load_cell(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "execute", fake_ngspice([]))
    found = lineload_model()
    results = run.characterize([found], [TT.name], tmp_path, tmp_path, workers=1)
    path = tmp_path / "load.lib"
    path.write_text(liberty.write(library.assemble([found], results, TT), "test"))
    text = datasheet.write([liberty.read(path)], {}, "a test run", "test")
    assert "Loads" in text and "A 5.56" in text and "lineload_x1\n-----------" not in text
