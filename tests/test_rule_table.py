import re
import subprocess
from pathlib import Path

import pytest

from timingstrip import rules, ruletest

# the module's fixtures run once, on one worker
pytestmark = pytest.mark.xdist_group("rule_table")

CASES = Path(__file__).parent / "cases" / "rules"
TABLE = rules.load()

# lowered by one grid step in the copy, one entry for each deck
LOWERED = {"m1.2": "kit", "poly.7": "own"}


def _block(text, name):
    start = text.index(f'[rule."{name}"]\n')
    following = re.compile(r"^\[", re.M).search(text, start + 1)
    return start, following.start() if following else len(text)


def _edit(text, name, old, new):
    start, end = _block(text, name)
    block = text[start:end]
    assert old in block, f"{name} has no {old!r}"
    return text[:start] + block.replace(old, new, 1) + text[end:]


@pytest.fixture(scope="module")
def results():
    found = {}
    for deck in sorted(rules.DECKS):
        found.update(ruletest.check(TABLE, deck))
    return found


@pytest.fixture(scope="module")
def lowered(tmp_path_factory):
    text = rules.TABLE.read_text()
    for name in LOWERED:
        value = TABLE.rules[name].value
        text = _edit(text, name, f"value = {value:g}\n", f"value = {value - TABLE.grid:.3f}\n")
    # without areaid.sc the deck holds licon.11 at 0.055
    text = _edit(text, "licon.11", 'context = ["areaid_sc"]\n', "")

    path = tmp_path_factory.mktemp("lowered") / "sky130.toml"
    path.write_text(text)
    table = rules.load(path)
    found = {}
    for deck in sorted(rules.DECKS):
        found.update(ruletest.check(table, deck))
    return found


# the real table through both decks

@pytest.mark.parametrize("name", list(TABLE.rules))
def test_entry_passes_its_deck(results, name):
    result = results[name]
    assert result.under, f"{name}: no {result.deck} marker on {', '.join(result.missed)}"
    assert not result.at, f"{name}: {result.deck} marker on {', '.join(result.false)}"


def test_lowered_entries_are_caught(lowered):
    for name, deck in LOWERED.items():
        assert TABLE.rules[name].deck == deck
        assert lowered[name].under and lowered[name].at, name
        assert not lowered[name].passed


def test_licon_11_outside_areaid_sc_is_caught(lowered):
    assert lowered["licon.11"].at
    assert not lowered["licon.11"].passed


def test_lowered_entries_leave_the_others_alone(lowered):
    changed = set(LOWERED) | {"licon.11"}
    assert [name for name, result in lowered.items() if name not in changed and not result.passed] == []


# report reader

def test_report_reads_markers():
    categories, markers = ruletest.read_report(CASES / "report_ok.lyrdb", "ruletest_own")
    assert categories == {"poly.7", "licon.5c"}
    assert [(m.category, m.box.left, m.box.top) for m in markers] == [("poly.7", 0.395, 0.42), ("licon.5c", 6.0, -0.33)]


@pytest.mark.parametrize("case, message", [
    ("report_missing.lyrdb", "report missing"),
    ("report_garbled.lyrdb", "report garbled"),
    ("report_unknown_category.lyrdb", "unknown category 'licon.6'"),
    ("report_bad_value.lyrdb", "not a geometry"),
    ("report_no_items.lyrdb", "no <items> section"),
    ("report_other_cell.lyrdb", "in cell 'decap_2h'"),
])
def test_report_faults_raise(case, message):
    with pytest.raises(ruletest.RuleTestError, match=re.escape(message)):
        ruletest.read_report(CASES / case, "ruletest_own")


# judging markers against the pieces

def _placed(entry, label, under, left):
    return ruletest.Placed(entry, label, under, ruletest.kdb.DBox(left, 0, left + 1, 1))


def _marker(left):
    return ruletest.Marker("licon.5c", ruletest.kdb.DBox(left + 0.4, 0.4, left + 0.6, 0.6))


@pytest.mark.parametrize("flagged, missed", [(0, "under bottom-top"), (6, "under left-right")])
def test_one_unflagged_under_piece_fails_the_entry(flagged, missed):
    rule = TABLE.rules["licon.5c"]
    placed = [_placed("licon.5c", "under left-right", True, 0), _placed("licon.5c", "under bottom-top", True, 6),
              _placed("licon.5c", "at", False, 12)]
    result = ruletest.judge([rule], placed, {"licon.5c"}, [_marker(flagged)], "own")["licon.5c"]
    assert not result.under
    assert result.missed == (missed,)


def test_a_marker_of_another_category_does_not_count():
    rule = TABLE.rules["licon.5c"]
    placed = [_placed("licon.5c", "under", True, 0), _placed("licon.5c", "at", False, 6)]
    other = ruletest.Marker("licon.5a", ruletest.kdb.DBox(0.4, 0.4, 0.6, 0.6))
    assert not ruletest.judge([rule], placed, {"licon.5c", "licon.5a"}, [other], "own")["licon.5c"].under


def test_a_category_the_deck_lacks_raises():
    with pytest.raises(ruletest.RuleTestError, match="no category 'licon.5c'"):
        ruletest.judge([TABLE.rules["licon.5c"]], [], {"licon.5a"}, [], "own")


# drawing

def test_smallest_drawable_value():
    rule = TABLE.rules["licon.5a"]
    assert ruletest.pieces(TABLE, rules.Rule(rule.name, rule.layer, rule.kind, 0.01, "own", rule.other))
    with pytest.raises(ruletest.RuleTestError, match="nothing to draw"):
        ruletest.pieces(TABLE, rules.Rule(rule.name, rule.layer, rule.kind, 0.005, "own", rule.other))


def test_area_strips_bracket_the_value():
    rule = rules.Rule("li.6", "li1", "area", 0.0561, "kit")
    (under,), (at,) = [ruletest._area(TABLE, rule, steps) for steps in (-1, 0)]
    assert under[1].area() < 56100 <= at[1].area()
    assert at[1].height() - under[1].height() == 5


def test_area_without_a_width_rule_is_refused():
    with pytest.raises(ruletest.RuleTestError, match="no width rule"):
        ruletest.pieces(TABLE, rules.Rule("tap.area", "tap", "area", 0.07, "kit"))


def test_oversized_structure_is_refused():
    table = rules.load()
    table.rules = {"nwell.1": rules.Rule("nwell.1", "nwell", "width", 2.0, "kit")}
    with pytest.raises(ruletest.RuleTestError, match="too large"):
        ruletest.layout(table, "kit")


def test_deck_without_entries_is_refused():
    table = rules.load()
    table.rules = {name: rule for name, rule in table.rules.items() if rule.deck == "kit"}
    with pytest.raises(ruletest.RuleTestError, match="no entries for deck 'own'"):
        ruletest.layout(table, "own")


# runs that can't happen

def test_unknown_deck_raises(tmp_path):
    with pytest.raises(ruletest.RuleTestError, match="unknown deck 'nokit'"):
        ruletest.deck_command("nokit", tmp_path / "a.gds", tmp_path / "a.lyrdb", "top")


def test_missing_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ruletest.RuleTestError, match="kit deck missing"):
        ruletest.deck_command("kit", tmp_path / "a.gds", tmp_path / "a.lyrdb", "top")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ruletest.RuleTestError, match="PDK_ROOT is not set"):
        ruletest.deck_command("kit", tmp_path / "a.gds", tmp_path / "a.lyrdb", "top")


def test_missing_klayout_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ruletest.RuleTestError, match="klayout is not on PATH"):
        ruletest.deck_command("own", tmp_path / "a.gds", tmp_path / "a.lyrdb", "top")


def test_crashing_deck_raises(tmp_path, monkeypatch):
    deck = tmp_path / "crash.drc"
    deck.write_text('raise "deck broken on purpose"\n')
    monkeypatch.setattr(ruletest, "OWN_DECK", deck)
    with pytest.raises(ruletest.RuleTestError, match="exited with"):
        ruletest.run_deck("own", tmp_path / "a.gds", tmp_path / "a.lyrdb", "top")


def test_deck_without_report_raises(tmp_path, monkeypatch):
    def silent(command, **options):
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(ruletest.subprocess, "run", silent)
    with pytest.raises(ruletest.RuleTestError, match="wrote no report"):
        ruletest.run_deck("own", tmp_path / "a.gds", tmp_path / "a.lyrdb", "top")


def test_time_out_raises(tmp_path, monkeypatch):
    def expire(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"])

    monkeypatch.setattr(ruletest.subprocess, "run", expire)
    with pytest.raises(ruletest.RuleTestError, match="did not finish"):
        ruletest.run_deck("own", tmp_path / "a.gds", tmp_path / "a.lyrdb", "top")


# command line

def test_cli_exit_codes(tmp_path, monkeypatch, capsys):
    def canned(table, deck, workdir=None):
        return {"poly.7": ruletest.Result("poly.7", deck, under=True, at=deck == "own", false=("at",))}

    monkeypatch.setattr(ruletest, "check", canned)
    assert ruletest.main(["--deck", "kit"]) == 0
    assert ruletest.main(["--deck", "own"]) == 1
    assert "poly.7       own  FAIL  marker on at" in capsys.readouterr().out

    garbled = tmp_path / "sky130.toml"
    garbled.write_text("[rule\n")
    assert ruletest.main(["--table", str(garbled)]) == 2
    assert ruletest.main(["--table", str(tmp_path / "missing.toml")]) == 2
