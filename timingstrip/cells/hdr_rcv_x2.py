from timingstrip import halves
from timingstrip.place import Column, Half

LEF_CLASS = "CORE"
DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT"}

# Liberty view; the slews pass the slowest output slew of shd_buf_x8 (0.633 ns at 0.5 pF at ss) and
# reach 2.5 ns, where the 50 % delay has turned negative, and the loads cover the design load of
# about four kit inv_1 inputs
FUNCTIONS = {"Y": "A"}
DESIGN_LOAD_PF = 0.01
SLEWS_NS = (0.01, 0.05, 0.2, 0.8, 2.5)
LOADS_PF = (0.002, 0.005, 0.01, 0.025, 0.05)
# the arming latch resets 3.2 ns after a falling ramp of 3.1 ns into 50 fF on the extracted netlist
# at ss and 125 C (A at 50 % to sd through VDD/2), and the energy of an edge is drawn until then
SETTLE_NS = 5.0
# internal nets labelled for probes
PROBES = ("qu", "qd", "s", "sd")

# the nfets of the arming latch are 1 um wide, more than an n row holds, so each finger is drawn
# as two of half the width
FOLDS = {"xlan": 2, "xlbn": 2}

# input stages on A, keeper and delay element; the stacks of QD and QU sit at the left end of the
# row of gates on A, and the keeper's long pair beside it on the right. The p row breaks before the
# keeper, so that both rows share diffusion between the same columns there
LOWER = (
    [
        Column("l1", n="xqdn1", p="xqup1"),
        Column("l2", n="xqdn2", p="xqup2"),
        Column("l3", n="xqdn3", p="xqdp"),
    ]
    + [Column(f"qb{k}", n="xqun", p="xqdp") for k in range(6)]
    + [Column(f"qa{k}", n="xqun", p="xqdp") for k in range(3)]
    + [
        Column("f", n="xfn", p="xfp", split="p"),
        Column("k", n="xkn", p="xkp"),
        Column("e1", n="xe1n", p="xe1p"),
        Column("e2", n="xe2n", p="xe2p"),
    ]
)

# steering gate over the input stages, so that qu and qd rise straight to it, then the arming
# latch and its inverter
UPPER = (
    [Column(f"d{k}", n="xsan", p="xsap" if k < 2 else None) for k in range(3)]
    + [Column(f"u{k}", n="xscn", p="xscp") for k in range(3)]
    + [Column(f"s{k}", n="xsbn" if k < 3 else None, p="xsbp") for k in range(6)]
    + [Column(f"lb{k}", n="xlbn", p="xlbp" if k >= 2 else None) for k in range(4)]
    + [Column(f"ld{k}", n="xlan", p="xlap" if k == 0 else None) for k in range(4)]
    + [
        Column("lc0", n="xlcn", p="xlcp"),
        Column("lc1", p="xlcp"),
        Column("li", n="xlin", p="xlip"),
    ]
)

# Y, s, ly and qd are routed first, in this order. In name order ly takes the way that s needs to
# the upper n row, and the nets rip each other up for minutes before the negotiation rounds settle
# them; Y routed late also leaves two of its met1 pads by the keeper closer than m1.2
FIRST = ("Y", "s", "ly", "qd")

# pins on the hd track grid, each near the first x given and in the rows given
PINS = {"A": ("qb2", range(2, 5)), "Y": ("s2", range(9, 14))}


def _place(rules, devices):
    """Both halves, with the pfets of the upper half as wide as the lower ones leave room for."""
    chosen = halves.split(devices, LOWER, UPPER)
    n_base = rules.t("nfet_bottom")
    start = halves.row_start(rules)
    bounds = halves.bounds(rules)

    lower_base = rules.t("well_bottom") + rules["difftap.8"]
    lower = Half(rules, chosen["lower"], LOWER, n_base, lower_base, start, bounds=bounds, folds=FOLDS)

    upper_base = halves.upper_base(rules, lower, chosen["upper"])
    upper = Half(rules, chosen["upper"], UPPER, n_base, upper_base, start, bounds=bounds, folds=FOLDS)
    return lower, upper


def _gates(layout, straps, stubs, single):
    """Gates joined along the contact row, gates of one row drawn on to it, and lone contacts."""
    halves.through(layout)
    for column, row in stubs:
        layout.stub(column, row, layout.gap)
    for first, last, net in straps:
        layout.strap(first, last, net)
    for column, net in single:
        layout.contact(net, layout.half.centre[column], layout.gap)


def _apart(layout, columns):
    """Centres of the gate contacts of neighbouring columns, left to right, each pair that sits
    too close moved off its gates by as much as keeps their li1 and poly pads a space apart. Each
    pair moves both its contacts by the same step, but the left one only as far as the pair to
    its left allows, and the right one by the rest."""
    rules = layout.rules
    size = rules["licon.1"]
    apart = max(size + 2 * rules["li.5"] + rules["li.3"], size + 2 * rules["licon.8"] + rules["poly.2"])
    centres = [layout.half.centre[column] for column in columns]
    for right in range(1, len(centres)):
        shift = max(0.0, apart - (centres[right] - centres[right - 1])) / 2
        shift = rules.grid * -(-round(shift / rules.grid, 6) // 1)
        room = centres[right - 1] - centres[right - 2] - apart if right > 1 else shift
        left = min(shift, rules.grid * (round(room / rules.grid, 6) // 1))
        centres[right - 1] = round(centres[right - 1] - left, 6)
        centres[right] = round(centres[right] + 2 * shift - left, 6)
    return centres


def _lower(layout):
    rules = layout.rules
    half = layout.half
    width, gap = rules["poly.1a"], layout.gap

    # every gate on A joined along the contact row, contacted between every other pair of columns
    # but the last of QD's stack, and the contacts joined in li1, so that the poly carries no
    # current far
    names = [column.name for column in half.columns if any(f.gate == "A" for f in half.fingers[column.name].values())]
    stack = [name for name in names if half.fingers[name]["n"].name.startswith("xqdn")]
    paired = [name for name in names if name != stack[-1]]
    _gates(layout, [], [], [("f", "yb")])
    for x, net in zip(_apart(layout, ["k", "e1", "e2"]), ("Y", "s", "e1")):
        layout.contact(net, x, gap)
    layout.rect("poly", half.centre[names[0]] - width / 2, gap - width / 2, half.centre[names[-1]] + width / 2,
                gap + width / 2)
    # the poly under the pfets on A is filled up to their end caps, so that no notch is left
    # between the end caps, the contact pads and the strap
    wide = [layout.finger(name, "p") for name in names if "p" in half.fingers[name]]
    layout.rect("poly", wide[0].x, gap - width / 2, wide[-1].right_edge, wide[0].base - rules["poly.8"])
    # and the poly over QD's stack down to its end caps, which lie below the other nfets' on A
    first, last = layout.finger(stack[0], "n"), layout.finger(stack[-1], "n")
    layout.rect("poly", first.x, first.top + rules["poly.8"], last.right_edge, gap)
    boxes = [layout.contact("A", (half.centre[one] + half.centre[other]) / 2, gap)
             for one, other in zip(paired[::2], paired[1::2])]
    bar = (boxes[0][0], boxes[0][1], boxes[-1][2], boxes[-1][3])
    layout.li1(bar, "A", terminal=False)
    pads = [shape for terminal in layout.terminals.pop("A") for shape in terminal[1:]]
    layout.terminals["A"] = [[("li1", layout.outer(bar))] + pads]


def _upper(layout):
    stubs = [("d2", "n"), ("lb0", "n"), ("lb1", "n"), ("ld1", "n"), ("ld2", "n"), ("ld3", "n"),
             ("s3", "p"), ("s4", "p"), ("s5", "p"), ("lc1", "p")]
    straps = [("d0", "d2", "qd"), ("u0", "u2", "qu"), ("s0", "s5", "sd"), ("lb0", "lb3", "sb"), ("ld0", "ld3", "qd"),
              ("lc0", "lc1", "qu")]
    _gates(layout, straps, stubs, [("li", "s")])


def draw(rules, netlist, log=None):
    devices = {m.name: m for m in netlist.mos}
    lower, upper = _place(rules, devices)
    gap = halves.gap_centre(rules)
    cell, router, terminals, joined = halves.start(rules, "hdr_rcv_x2", [(lower, False, _lower), (upper, True, _upper)],
                                                   {False: gap, True: gap}, log)
    halves.finish(cell, rules, router, terminals, joined, PINS, {**lower.centre, **upper.centre}, PROBES, FIRST)
    return cell
