import pytest

from timingstrip import halves, template
from timingstrip.devices import Finger, Strip, contact_rows, end_width, mcon, poly_contact, sd_width
from timingstrip.draw import region
from timingstrip.netlist import parse
from timingstrip.place import Column, Half
from timingstrip.route import Router

TWO = """.subckt two A VGND VNB VPB VPWR Y
xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=2
xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
"""


def finger(table, x, width=0.42, left="Y", right="VGND", vt="hvt", kind="nfet"):
    return Finger("x", kind, vt, "A", left, right, 0.15, width, x=x, base=0.235)


def test_contacts_pack_towards_one_end(table):
    rows = contact_rows(table, 0.235, 0.935, toward_low=True)
    assert [low for low, _ in rows] == [pytest.approx(0.295), pytest.approx(0.635)]
    rows = contact_rows(table, 1.5, 2.5, toward_low=False)
    assert rows[-1][1] == pytest.approx(2.5 - table["licon.5c"])
    assert len(contact_rows(table, 1.5, 2.5, toward_low=False, most=1)) == 1


def test_no_contact_in_a_sliver_raises(table):
    with pytest.raises(ValueError):
        contact_rows(table, 0.235, 0.4, toward_low=True)


def test_shared_terminal_keeps_clear_of_both_gates(table):
    one = finger(table, 1.0, left="Y", right="VGND")
    other = finger(table, 1.0 + 0.15 + sd_width(table, one, one), left="VGND", right="Y")
    strip = Strip(table, [one, other])
    assert [t.net for t in strip.terminals] == ["Y", "VGND", "Y"]
    middle = strip.terminals[1]
    assert middle.x1 - one.right_edge >= table["licon.11"] - 1e-9
    assert other.x - middle.x2 >= table["licon.11"] - 1e-9
    assert strip.left == pytest.approx(one.x - end_width(table))


def test_wider_share_where_widths_or_thresholds_differ(table):
    narrow, wide = finger(table, 0, 0.42), finger(table, 0, 0.7)
    standard = finger(table, 0, 0.42, vt="std")
    plain = 2 * table["licon.11"] + table["licon.1"]
    assert sd_width(table, narrow, narrow) == pytest.approx(plain)
    assert sd_width(table, narrow, wide) > plain
    assert sd_width(table, narrow, standard) >= table["hvtp.3"] + table["hvtp.4"] - 1e-9


def test_fingers_that_share_no_net_raise(table):
    with pytest.raises(ValueError, match="share no net"):
        Strip(table, [finger(table, 0, right="Y"), finger(table, 0.42, left="VGND")])


def test_poly_contact_enclosures(table, tmp_path):
    cell = template.frame(table, "pad", 2)
    box = poly_contact(cell, table, 0.46, 1.165, li="x")
    assert box[2] - box[0] == pytest.approx(table["licon.1"] + 2 * table["li.5"])
    assert box[3] - box[1] == pytest.approx(table["licon.1"])
    cell.write(tmp_path / "pad.gds")
    layout, top = cell.layout, cell.cell
    poly = region(layout, top, table, "poly").bbox()
    assert poly.height() * layout.dbu == pytest.approx(table["licon.1"] + 2 * table["licon.8a"])
    npc = region(layout, top, table, "npc").bbox()
    assert npc.width() * layout.dbu == pytest.approx(table["licon.1"] + 2 * table["licon.15"])


def test_mcon_pad_has_the_one_side_enclosure(table):
    cell = template.frame(table, "via", 2)
    box = mcon(cell, table, 0.46, 1.0, along="x")
    width = (box.right - box.left) * cell.layout.dbu
    height = (box.top - box.bottom) * cell.layout.dbu
    assert width == pytest.approx(table["ct.1"] + 2 * table["m1.5"])
    assert height == pytest.approx(table["ct.1"] + 2 * table["m1.4"])


def test_columns_share_diffusion_and_follow_the_schematic(table):
    devices = {m.name: m for m in parse(TWO)["two"].mos}
    columns = [Column("a", n="xn", p="xp"), Column("b", n="xn")]
    half = Half(table, devices, columns, 0.235, 1.5, 0.135)
    (strip,) = half.strips["n"]
    assert [t.net for t in strip.terminals] in (["Y", "VGND", "Y"], ["VGND", "Y", "VGND"])
    assert half.finger("a", "n").width == pytest.approx(0.7)


@pytest.mark.parametrize("columns, message", [
    ([Column("a", n="xn", p="xp")], "1 fingers of xn"),
    ([Column("a", n="xn", p="xp"), Column("b", n="xn"), Column("c", n="xn")], "more fingers of xn"),
    ([Column("a", n="xn", p="xq"), Column("b", n="xn")], "lacks"),
    ([Column("a", n="xp", p="xn"), Column("b", n="xn")], "placed in the n row"),
])
def test_placement_that_does_not_fit_the_schematic_raises(table, columns, message):
    devices = {m.name: m for m in parse(TWO)["two"].mos}
    with pytest.raises(ValueError, match=message):
        Half(table, devices, columns, 0.235, 1.5, 0.135)


def test_folded_device_is_drawn_at_a_part_of_its_width(table):
    devices = {m.name: m for m in parse(TWO)["two"].mos}
    columns = [Column("a", n="xn", p="xp")] + [Column(f"b{k}", n="xn") for k in range(3)]
    half = Half(table, devices, columns, 0.235, 1.5, 0.135, folds={"xn": 2})
    widths = [f.width for f in half.fingers_of("n")]
    assert widths == [pytest.approx(0.35)] * 4
    assert sum(widths) == pytest.approx(devices["xn"].w * devices["xn"].m)
    with pytest.raises(ValueError, match="2 fingers of xn, the schematic 2 folded 2 times"):
        Half(table, devices, columns[:2], 0.235, 1.5, 0.135, folds={"xn": 2})


def test_fold_off_the_grid_raises(table):
    devices = {m.name: m for m in parse(TWO)["two"].mos}
    columns = [Column("a", n="xn", p="xp")] + [Column(f"b{k}", n="xn") for k in range(5)]
    with pytest.raises(ValueError, match="off the grid"):
        Half(table, devices, columns, 0.235, 1.5, 0.135, folds={"xn": 3})


def test_router_goes_round_another_net(table):
    router = Router(table, 0, 0, 5, 2.72)
    one, two, wall = (0.5, 0.3, 0.67, 1.0), (3.0, 0.3, 3.17, 1.0), (1.5, 0.0, 1.67, 2.6)
    for box, net in ((one, "x"), (two, "x"), (wall, "y")):
        router.add("li1", box, net)
    router.route_all({"x": [one, two]})
    li1 = [box for layer, box, net in router.wires if layer == "li1"]
    space = table["li.3"]
    for box in li1:
        assert box[2] <= wall[0] - space + 1e-9 or box[0] >= wall[2] + space - 1e-9 or box[3] <= wall[1]
    assert any(layer == "mcon" for layer, _, _ in router.wires)


def test_route_order_puts_first_nets_ahead():
    assert halves.route_order(["A", "ly", "s", "Y"], ("s", "ly")) == ["s", "ly", "A", "Y"]
    assert halves.route_order(["A", "ly", "s", "Y"], ("ly", "s")) == ["ly", "s", "A", "Y"]
    assert halves.route_order(["A", "Y"], ()) == ["A", "Y"]
    with pytest.raises(ValueError, match="nothing to route: nonet"):
        halves.route_order(["A", "Y"], ("nonet",))


def _apart(centres):
    from types import SimpleNamespace

    from timingstrip import rules
    from timingstrip.cells.hdr_rcv_x2 import _apart as apart

    names = [f"c{number}" for number in range(len(centres))]
    layout = SimpleNamespace(rules=rules.load(), half=SimpleNamespace(centre=dict(zip(names, centres))))
    return apart(layout, names)


# licon.1 with li.5 on both sides and li.3 between the pads: 0.17 + 2 x 0.08 + 0.17
APART = 0.5


@pytest.mark.parametrize("centres, expected", [
    ([0.0, 1.0, 1.3], [0.0, 0.9, 1.4]),        # the left contact has room and both move 0.1
    ([0.0, 0.4, 0.8], [-0.05, 0.45, 0.95]),    # no room left of the middle one, so the right one moves 0.15
    ([0.0, 0.5, 1.0], [0.0, 0.5, 1.0]),        # exactly apart, nothing moves
    ([0.0, 0.495, 1.0], [-0.005, 0.5, 1.0]),   # 5 nm short, each side moves one grid step, the next pair is apart
    ([7.815, 8.755, 9.24], [7.815, 8.745, 9.25]),  # k, e1 and e2 of hdr_rcv_x2
])
def test_gate_contacts_apart(centres, expected):
    found = _apart(centres)
    assert found == pytest.approx(expected, abs=1e-9)
    assert all(right - left >= APART - 1e-9 for left, right in zip(found, found[1:]))
