from timingstrip import halves
from timingstrip.devices import end_width
from timingstrip.place import Column, Half

LEF_CLASS = "CORE"
DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT"}

# Liberty view; the loads reach twice the design load of 0.25 pF and the slews the kit's largest
# transition of 1.5 ns. Pulse widths are searched only at slews whose ramp fits well inside the
# shortest full pulse, so that a pulse 30 % short of it is still a whole ramp up and down.
FUNCTIONS = {"Y": "A"}
DESIGN_LOAD_PF = 0.25
SLEWS_NS = (0.01, 0.05, 0.15, 0.5, 1.5)
LOADS_PF = (0.005, 0.03, 0.1, 0.25, 0.5)
PULSE_WIDTH = ("A",)
PULSE_SLEWS_NS = (0.01, 0.05, 0.15)
# a pulse must also outlast the nulling of the gate that its leading edge drove, or its trailing
# edge turns the other driver on while that one is still on
PULSE_NULLED = {"high": ("b1", "rise"), "low": ("b2", "fall")}
# each edge's window holds the nulling, which ends 2.23 ns after the edge at ss
SETTLE_NS = 3.0
# internal nets labelled for probes
PROBES = ("a1", "a2", "b1", "b2")

# output stage, stage 2 and the nulling of its nodes; b1 leaves the final stage on its left,
# b2 on its right, next to the devices that drive each
LOWER = (
    [
        Column("d1s", n="xsn", p="xsp"),
        Column("h1d", n="xh1n", p="xh1p"),
        Column("mb", n="xmb2", p="xmb1", split="np"),
        Column("t3", n="xqb2", p="xqb1", split="np"),
    ]
    + [Column(f"n2{k}", n="xn2") for k in range(4)]
    + [Column(f"o{k}", n="xn3", p="xp3", split="np" if k == 0 else "") for k in range(8)]
    + [Column(f"p2{k}", p="xp2") for k in range(3)]
)

# nulling chain, the NAND and NOR of A and t1, and stage 1; the devices are narrow, so that a
# wide channel is left between the rows. Each path's stage 1 sits over the stage 2 that it drives,
# and the gates of A sit together over the final stage.
UPPER = [
    Column("c5", n="xc5n", p="xc5p"),
    Column("c4", n="xc4n", p="xc4p", space=0.08),  # room between the gate contacts of c5 and c4
    Column("c3", n="xc3n", p="xc3p"),
    Column("c2", n="xc2n", p="xc2p"),
    Column("q1", n="xqa1", p="xqa2"),
    Column("q2", n="xqa1", p="xqa2"),
    Column("m", n="xma1", p="xma2"),
    Column("s3", p="xp1"),
    Column("s4", p="xp1"),
    Column("s5", p="xp1"),
    Column("s6", p="xp1"),
    Column("s7", p="xp1"),
    Column("g1", n="xgpa", p="xgpb"),
    Column("g2", n="xgpt", p="xgpc"),
    Column("g3", n="xgpt"),
    Column("g4", n="xgpa"),
    Column("g5", n="xgpa"),
    Column("g6", n="xgpt"),
    Column("c1", n="xc1n", p="xc1p", space=0.02),  # room between the gate contacts of g6 and c1
    Column("k1", n="xgnb", p="xgna"),
    Column("k2", n="xgnc", p="xgnt"),
    Column("k3", p="xgnt"),
    Column("k4", p="xgnt"),
    Column("s1", n="xn1"),
    Column("s2", n="xn1"),
]

# pins on the hd track grid, each near the first x given and in the rows given
PINS = {"A": ("c1", range(9, 14)), "Y": ("o4", range(1, 6))}


def _place(rules, devices):
    """Both halves, each with its pfets as high as its diffusion allows."""
    chosen = halves.split(devices, LOWER, UPPER)

    n_base = rules.t("nfet_bottom")
    start = halves.row_start(rules)
    bounds = halves.bounds(rules)

    # lower pfets sit clear of the poly bars that join n gates above their diffusion
    n_top = max(m.w for m in chosen["lower"].values() if m.kind == "nfet") + n_base
    lower_base = max(rules.t("well_bottom") + rules["difftap.8"],
                     n_top + rules["poly.4"] + rules["poly.1a"] + rules["poly.2"] + rules["poly.8"])
    lower = Half(rules, chosen["lower"], LOWER, n_base, lower_base, start, bounds=bounds)

    upper_base = halves.upper_base(rules, lower, chosen["upper"])
    upper = Half(rules, chosen["upper"], UPPER, n_base, upper_base, start, most=1, bounds=bounds)

    # the final stage's p bar runs under the middle rail, so the upper pfet gates over it must end
    # a poly space short of it: the final stage starts right of the wide ones on its left, and
    # those on its right move on
    bar_top = lower.finger("o0", "p").top + rules["poly.4"] + rules["poly.1a"]
    limit = rules.t("height") - bar_top - rules["poly.2"]
    pad = rules["licon.1"] / 2 + rules["licon.8"]
    lower_at, upper_at = {}, {}
    for _ in range(8):
        wide = [(name, f) for name, pair in upper.fingers.items() for row, f in pair.items()
                if row == "p" and f.top + rules["poly.8"] > limit + 1e-9]
        low = _drop_x(rules, lower) - pad - rules["poly.2"]
        high = lower.finger("o7", "p").right_edge + rules["poly.2"]
        middle = (low + high) / 2
        crossed = [(name, f) for name, f in wide if f.x < high and f.right_edge > low]
        # room for b1's contact left of the final stage and for b2's right of it
        before = max(s.right for s in lower.strips["n"] if s.right < lower.finger("o0", "n").x)
        short = before + rules["licon.14"] + rules["licon.1"] / 2 - _drop_x(rules, lower)
        after = _b2_x(rules, lower) + 2 * pad + rules["poly.2"] - lower.centre["p20"]
        if not crossed and short <= 1e-9 and after <= 1e-9:
            return lower, upper
        if short > 1e-9:
            lower_at["o0"] = round(max(lower_at.get("o0", 0.0), lower.centre["o0"] + short), 3)
        if after > 1e-9:
            lower_at["p20"] = round(lower.centre["p20"] + after, 3)
        for name, f in crossed:
            if f.x + f.length / 2 < middle:
                shift = f.right_edge - low + 1e-3
                lower_at["o0"] = round(lower.centre["o0"] + shift, 3)
            else:
                upper_at[name] = round(high + f.length / 2 + 1e-3, 3)
        lower = Half(rules, chosen["lower"], _moved(LOWER, lower_at), n_base, lower_base, start, bounds=bounds)
        upper = Half(rules, chosen["upper"], _moved(UPPER, upper_at), n_base, upper_base, start, most=1,
                     bounds=bounds)
    raise ValueError(f"upper pfets {', '.join(n for n, _ in crossed)} stay too near the final stage's p bar")


def _moved(columns, at):
    """The columns with the least centres given."""
    return [Column(c.name, c.n, c.p, c.line, max(c.at, at[c.name]), c.space, c.split, c.left) if c.name in at else c
            for c in columns]


def _drop_x(rules, half):
    """Centre of b1's contact and poly line, left of the final stage's diffusion."""
    finger = half.finger("o0", "n")
    return finger.x - end_width(rules) - rules["licon.14"] - rules["licon.1"] / 2


def _b2_x(rules, half):
    """Centre of b2's contact, right of the final stage's n diffusion."""
    end = next(s for s in half.strips["n"] if s.fingers[-1] is half.finger("o7", "n")).right
    return end + rules["licon.14"] + rules["licon.1"] / 2


def _lower(layout):
    rules = layout.rules
    half = layout.half
    cap, width = rules["poly.4"], rules["poly.1a"]
    size, gap = rules["licon.1"], layout.gap
    halves.through(layout)

    # final stage: n gates join over the n diffusion, p gates over the p diffusion
    n_bar = layout.bar("o0", "o7", "n", layout.finger("o0", "n").top + cap)
    p_bar = layout.bar("o0", "o7", "p", layout.finger("o0", "p").top + cap)
    end = next(s for s in half.strips["n"] if s.fingers[-1] is layout.finger("o7", "n")).right

    # b2 drops beside the n diffusion to a contact in the n row
    drop = end + cap
    x = _b2_x(rules, half)
    # its met1 pad, long along y, keeps a met1 space from the rail
    y = max(rules.t("nfet_bottom") + rules["licon.5c"] + size / 2, halves.bounds(rules)[0] + rules["li.5"] + size / 2,
            halves.lowest_mcon(rules, layout.router.pads["mcon"]["met1"][0]))
    layout.contact("b2", x, y, li="y", npc=True)
    layout.rect("poly", drop, y, drop + width, n_bar[3])
    layout.rect("poly", n_bar[0], n_bar[1], drop + width, n_bar[3])

    # b1 drops from its bar to a contact in the gap, left of the final stage
    x = _drop_x(rules, half)
    layout.contact("b1", x, gap)
    layout.rect("poly", x - width / 2, gap, x + width / 2, p_bar[3])
    layout.rect("poly", x - width / 2, p_bar[1], p_bar[2], p_bar[3])

    # gates of shared columns, contacted in the gap
    layout.strap("d1s", "h1d", "d1")
    for column, net in (("t3", "t3"), ("mb", "h1")):
        layout.contact(net, half.centre[column], gap)

    # stage 2: a1 joins the n gates over the n diffusion, a2 the p gates under the p diffusion
    # contacted at n22, clear of the contact of t3 on its left and of b1's on its right
    first, last = "n20", "n23"
    layout.bar(first, last, "n", layout.finger(first, "n").top + cap)
    layout.stub("n22", "n", gap)
    layout.contact("a1", half.centre["n22"], gap)
    first, last = "p20", "p22"
    layout.bar(first, last, "p", layout.finger(first, "p").base - cap - width)
    layout.stub(first, "p", gap)
    layout.contact("a2", half.centre[first], gap)


def _upper(layout):
    rules = layout.rules
    half = layout.half
    cap, width = rules["poly.4"], rules["poly.1a"]
    gap = layout.gap
    halves.through(layout)

    # gates of one row only reach the contact row
    for column, row in (("g3", "n"), ("g4", "n"), ("g5", "n"), ("g6", "n"), ("k3", "p"), ("k4", "p")):
        layout.stub(column, row, gap)

    # neighbouring gates of one net
    for first, last, net in (("g2", "g3", "t1"), ("g4", "g5", "A"), ("k2", "k4", "t1"), ("q1", "q2", "t2")):
        layout.strap(first, last, net)

    # gates contacted on their own column
    for column, net in (("c5", "t2"), ("c4", "t1"), ("c3", "d2"), ("c2", "d1"), ("m", "d1"), ("g1", "A"),
                        ("g6", "t1"), ("c1", "A"), ("k1", "A")):
        layout.contact(net, half.centre[column], gap)

    # the NAND's inner node joins in li1 along the channel's lower edge
    halves.jumper(layout, "n", "gpx")

    # stage 1: gp joins the p gates under the p diffusion, gn the n gates over the n diffusion, each
    # contacted at the end next to its gate; poly as wide as the contact's pad fills between the bar
    # and the contact, so that no notch is left
    pad = rules["licon.1"] + 2 * rules["licon.8"]
    bar = layout.bar("s3", "s7", "p", layout.finger("s3", "p").base - cap - width)
    x = half.centre["s7"]
    layout.rect("poly", x - pad / 2, gap, x + pad / 2, bar[3])
    layout.contact("gp", x, gap)
    # contacted at s2, the end away from the NOR's gates
    bar = layout.bar("s1", "s2", "n", layout.finger("s1", "n").top + cap)
    x = half.centre["s2"]
    layout.rect("poly", x - pad / 2, bar[1], x + pad / 2, gap)
    layout.contact("gn", x, gap)


def draw(rules, netlist, log=None):
    devices = {m.name: m for m in netlist.mos}
    lower, upper = _place(rules, devices)
    # the upper contact row sits above the li1 that joins the NAND's inner node
    gaps = {False: halves.gap_centre(rules), True: round(halves.n_edge(rules, upper) + 2 * rules["li.3"]
                                                         + rules["li.1"] + rules["licon.1"] / 2, 6)}
    cell, router, terminals, joined = halves.start(rules, "shd_buf_x8", [(lower, False, _lower), (upper, True, _upper)],
                                                   gaps, log)
    halves.finish(cell, rules, router, terminals, joined, PINS, {**lower.centre, **upper.centre}, PROBES)
    return cell
