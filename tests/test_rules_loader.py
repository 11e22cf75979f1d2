import re

import pytest

from timingstrip import rules

TEXT = rules.TABLE.read_text()


def _copy(tmp_path, text):
    path = tmp_path / "sky130.toml"
    path.write_text(text)
    return path


def _in_block(header, old, new):
    start = TEXT.index(header + "\n")
    following = re.compile(r"^\[", re.M).search(TEXT, start + 1)
    end = following.start() if following else len(TEXT)
    block = TEXT[start:end]
    assert old in block, f"{header} has no {old!r}"
    return TEXT[:start] + block.replace(old, new, 1) + TEXT[end:]


def test_real_table_loads():
    table = rules.load()
    assert table.grid == 0.005
    assert table.layer("poly") == (66, 20)
    assert table["poly.7"] == 0.25
    assert table.rules["difftap.8"].context == ("psdm",)
    assert table.device("nfet_01v8").long == ((0.42, 0.3), (0.42, 1.0), (0.65, 0.7), (0.65, 1.93))
    assert table.device("pfet_01v8_hvt").long == ((1.0, 1.0), (0.7, 1.0), (0.42, 1.0), (1.0, 0.7), (0.89, 1.93))
    assert table.device("pfet_01v8").cells == ("shd_buf_x8",)
    assert table.device("pfet_01v8").long == ()
    assert table.device("pfet_01v8").allows(1.0, 0.15) and not table.device("pfet_01v8").allows(0.42, 1.0)
    assert table.device("pfet_01v8_hvt").cells == ()
    assert all(rule.deck in rules.DECKS and rule.kind in rules.KINDS for rule in table.rules.values())


@pytest.mark.parametrize("text, message", [
    ('owner = "cells"\n' + TEXT, "unknown key 'owner'"),
    (_in_block('[rule."poly.7"]', 'kind = ', 'colour = "red"\nkind = '), "rule.poly.7: unknown key 'colour'"),
    (_in_block("[device.nfet_01v8]", "w_min = ", "w_max = 7.0\nw_min = "), "device.nfet_01v8: unknown key 'w_max'"),
], ids=["top level", "rule", "device"])
def test_unknown_key_raises(tmp_path, text, message):
    with pytest.raises(rules.RuleError, match=re.escape(message)):
        rules.load(_copy(tmp_path, text))


def test_missing_file_raises(tmp_path):
    with pytest.raises(rules.RuleError, match="rule table missing"):
        rules.load(tmp_path / "sky130.toml")


@pytest.mark.parametrize("text, message", [
    (_in_block('[rule."poly.7"]', "value = 0.25", 'value = "0.25"'), "is not a number"),
    (_in_block('[rule."poly.7"]', "value = 0.25", "value = true"), "is not a number"),
    (_in_block('[rule."poly.7"]', "value = 0.25", "value = -0.25"), "is negative"),
    (_in_block("[device.nfet_01v8]", "w_min = 0.42", 'w_min = "wide"'), "is not a number"),
    (TEXT + "poly.9 is 0.1\n", "Expected '=' after a key"),
    (_in_block('[rule."poly.7"]', "value = 0.25", "value = 0.251"), "off the 0.005 grid"),
    (_in_block('[rule."poly.7"]', "value = 0.25", "value = 0.249"), "off the 0.005 grid"),
], ids=["string", "boolean", "negative", "device string", "bad line", "off grid above", "off grid below"])
def test_garbled_value_raises(tmp_path, text, message):
    with pytest.raises(rules.RuleError, match=re.escape(message)):
        rules.load(_copy(tmp_path, text))


@pytest.mark.parametrize("cells", ['"shd_buf_x8"', "[]", "[1]", '[""]'], ids=["string", "empty", "number", "blank"])
def test_garbled_device_cells_raise(tmp_path, cells):
    text = _in_block("[device.pfet_01v8]", 'cells = ["shd_buf_x8"]', f"cells = {cells}")
    with pytest.raises(rules.RuleError, match=r"device\.pfet_01v8\.cells: .* is not a list of cell names"):
        rules.load(_copy(tmp_path, text))


def test_value_on_the_grid_loads(tmp_path):
    table = rules.load(_copy(tmp_path, _in_block('[rule."poly.7"]', "value = 0.25", "value = 0.255")))
    assert table["poly.7"] == 0.255


@pytest.mark.parametrize("text, message", [
    (_in_block('[rule."poly.7"]', 'kind = "extension"', 'kind = "overlap"'), "unknown kind 'overlap'"),
    (_in_block('[rule."poly.7"]', 'deck = "own"', 'deck = "nokit"'), "unknown deck 'nokit'"),
    (_in_block('[rule."poly.7"]', 'other = "poly"', 'other = "poly2"'), "unknown layer 'poly2'"),
    (_in_block('[rule."difftap.8"]', 'context = ["psdm"]', 'context = ["pplus"]'), "bad context"),
    (_in_block('[rule."poly.7"]', "value = 0.25\n", ""), "rule.poly.7: value missing"),
], ids=["kind", "deck", "layer", "context", "value missing"])
def test_bad_entry_raises(tmp_path, text, message):
    with pytest.raises(rules.RuleError, match=re.escape(message)):
        rules.load(_copy(tmp_path, text))
