import klayout.db as db

from timingstrip import template
from timingstrip.devices import end_width, poly_contact
from timingstrip.draw import nm
from timingstrip.place import Column, Half
from timingstrip.route import Router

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


class Layout:
    """One half: its placed devices, drawn from its outer rail inwards and mirrored for the upper
    half, with the wiring and terminals it hands to the router in cell coordinates."""

    def __init__(self, cell, rules, half, mirror, router, terminals, joined, gap):
        self.cell = cell
        self.rules = rules
        self.half = half
        self.mirror = mirror
        self.router = router
        self.terminals = terminals
        self.height = rules.t("height")
        self.gap = gap
        self.joined = joined

    def outer(self, box):
        """A box of the half in cell coordinates."""
        x1, y1, x2, y2 = box
        if self.mirror:
            y1, y2 = self.height - y2, self.height - y1
        return tuple(round(v, 6) for v in (x1, y1, x2, y2))

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.rect(layer, x1, y1, x2, y2, self.mirror)

    def li1(self, box, net, terminal=True):
        self.rect("li1", *box)
        outer = self.outer(box)
        self.router.add("li1", outer, net)
        if terminal:
            self.terminals.setdefault(net, []).append([("li1", outer)])

    def contact(self, net, x, y, poly="y", li="x", npc=False):
        box = poly_contact(self.cell, self.rules, x, y, self.mirror, poly=poly, li=li, npc=npc)
        self.li1(box, net, terminal=False)
        outer = self.outer(box)
        cx, cy = (outer[0] + outer[2]) / 2, (outer[1] + outer[3]) / 2
        pad = self.router.access(round(cx, 6), round(cy, 6), net, along="y")
        self.terminals.setdefault(net, []).append([("li1", outer), ("met1", pad)])
        return box

    def finger(self, column, row):
        return self.half.finger(column, row)

    def bar(self, first, last, row, low):
        """A poly bar over the gates of one row from column first to column last."""
        box = (self.finger(first, row).x, low, self.finger(last, row).right_edge, low + self.rules["poly.1a"])
        self.rect("poly", *box)
        return box

    def stub(self, column, row, y, width=None):
        """The gate of a column drawn on from its end cap to y, as wide as width if given."""
        finger = self.finger(column, row)
        low, high = sorted((y, finger.base if y < finger.base else finger.top))
        width = width or self.rules["poly.1a"]
        centre = finger.x + finger.length / 2
        self.rect("poly", centre - width / 2, low, centre + width / 2, high)

    def strap(self, first, last, net):
        """Neighbouring gates of one net joined across the contact row, contacted between them."""
        half, width, gap = self.half, self.rules["poly.1a"], self.gap
        self.rect("poly", half.centre[first] - width / 2, gap - width / 2, half.centre[last] + width / 2,
                  gap + width / 2)
        self.contact(net, (half.centre[first] + half.centre[last]) / 2, gap)


def _bounds(rules):
    """Lowest and highest y of signal li1 in a half, a li1 space from the rails' li1."""
    half_li = rules.t("li1_rail_width") / 2
    return (half_li + rules["li.3"], rules.t("height") / 2 - half_li - rules["li.3"])


def _gap(rules):
    """Centre of the gate contact row between the n and p rows, as the kit's cells place it."""
    n_top = rules.t("nsdm_top") - rules["nsd.5a"]
    return round(n_top + rules["licon.14"] + rules["licon.1"] / 2, 6)


def _place(rules, devices):
    """Both halves, each with its pfets as high as its diffusion allows."""
    chosen = {}
    for name, columns in (("lower", LOWER), ("upper", UPPER)):
        names = {n for column in columns for n in (column.n, column.p) if n}
        unknown = names - set(devices)
        if unknown:
            raise ValueError(f"the placement names {', '.join(sorted(unknown))}, which the schematic lacks")
        chosen[name] = {n: devices[n] for n in names}
    missing = set(devices) - set(chosen["lower"]) - set(chosen["upper"])
    if missing:
        raise ValueError(f"the placement lacks {', '.join(sorted(missing))}")

    n_base = rules.t("nfet_bottom")
    start = max(rules["difftap.3"] / 2, rules["nsd.5a"], rules["psd.5a"])
    bounds = _bounds(rules)

    # lower pfets sit clear of the poly bars that join n gates above their diffusion
    n_top = max(m.w for m in chosen["lower"].values() if m.kind == "nfet") + n_base
    lower_base = max(rules.t("well_bottom") + rules["difftap.8"],
                     n_top + rules["poly.4"] + rules["poly.1a"] + rules["poly.2"] + rules["poly.8"])
    lower = Half(rules, chosen["lower"], LOWER, n_base, lower_base, start, bounds=bounds)

    # upper pfets end a poly space short of the end caps of the lower ones and, their diffusion
    # mirrored, a diffusion space short of the lower diffusion
    height = rules.t("height")
    lower_top = max(f.top for f in lower.fingers_of("p"))
    p_top = min(height - lower_top - rules["difftap.3"],
                height - lower_top - 2 * rules["poly.8"] - rules["poly.2"])
    upper_base = round(p_top - max(m.w for m in chosen["upper"].values() if m.kind == "pfet"), 6)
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


def _through(layout):
    """Poly between the n and p gates of a column that share a net."""
    for column in layout.half.columns:
        pair = layout.half.fingers[column.name]
        if len(pair) == 2 and pair["n"].gate == pair["p"].gate:
            narrow = min(pair.values(), key=lambda f: f.length)
            layout.rect("poly", narrow.x, pair["n"].top, narrow.right_edge, pair["p"].base)


def _lower(layout):
    rules = layout.rules
    half = layout.half
    cap, width = rules["poly.4"], rules["poly.1a"]
    size, gap = rules["licon.1"], layout.gap
    _through(layout)

    # final stage: n gates join over the n diffusion, p gates over the p diffusion
    n_bar = layout.bar("o0", "o7", "n", layout.finger("o0", "n").top + cap)
    p_bar = layout.bar("o0", "o7", "p", layout.finger("o0", "p").top + cap)
    end = next(s for s in half.strips["n"] if s.fingers[-1] is layout.finger("o7", "n")).right

    # b2 drops beside the n diffusion to a contact in the n row
    drop = end + cap
    x = _b2_x(rules, half)
    # its met1 pad, long along y, keeps a met1 space from the rail
    y = max(rules.t("nfet_bottom") + rules["licon.5c"] + size / 2, _bounds(rules)[0] + rules["li.5"] + size / 2,
            _lowest_mcon(rules, layout.router.pads["mcon"]["met1"][0]))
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
    _through(layout)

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
    _jumper(layout, "n", "gpx")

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


def _jumper(layout, row, net):
    """li1 joining the terminals of one net in a row, a li1 space beyond their straps."""
    rules = layout.rules
    reach, space, width = rules["li.5"], rules["li.3"], rules["li.1"]
    terminals = layout.half.terminals(row, net)
    if len(terminals) < 2:
        raise ValueError(f"{net} has {len(terminals)} terminals in the {row} row")
    if row == "n":
        low = _n_edge(rules, layout.half) + space
        high = low + width
    else:
        edge = min(t.strap[1] for t in layout.half.terminals(row)) - reach - space
        low, high = edge - width, edge
    for terminal in terminals:
        x1, y1, x2, y2 = terminal.strap
        layout.li1((x1, min(y1 - reach, low), x2, max(y2 + reach, high)), net, terminal=False)
    layout.li1((min(t.x1 for t in terminals), low, max(t.x2 for t in terminals), high), net, terminal=False)
    layout.joined.add(net)


def _n_edge(rules, half):
    """Top of the n row's li1: its straps, or the li1 that an mcon on one needs clear of the rail."""
    straps = max(t.strap[3] for t in half.terminals("n")) + rules["li.5"]
    return max(straps, _mcon_top(rules))


def _lowest_mcon(rules, pad):
    """Lowest centre of an mcon whose met1 pad reaches pad below it and keeps a met1 space from
    the VGND rail."""
    return rules.t("rail_width") / 2 + rules["m1.2"] + pad


def _mcon_top(rules):
    """Top of the li1 that an mcon needs at its lowest place clear of the VGND rail's met1."""
    return _lowest_mcon(rules, rules["ct.1"] / 2 + rules["m1.4"]) + rules["ct.1"] / 2


def _rails(router, cell, rules):
    """Rails as routing obstacles."""
    width, height = cell.width, rules.t("height")
    half_metal = rules.t("rail_width") / 2
    half_li = rules.t("li1_rail_width") / 2
    size = rules["ct.1"] / 2
    for y, net in template.rail_levels(rules):
        router.add("li1", (0, y - half_li, width, y + half_li), net)
        router.add("met1", (0, y - half_metal, width, y + half_metal), net)
        for site in range(cell.sites):
            x = rules.t("track_x0") + site * rules.t("site_width")
            router.add("mcon", (x - size, y - size, x + size, y + size), net)


def _straps(layout):
    """li1 over the source and drain contacts: supplies run to their rail, the rest are terminals."""
    mid = layout.rules.t("height") / 2
    reach = layout.rules["li.5"]
    for row, supply in (("n", "VGND"), ("p", "VPWR")):
        for terminal in layout.half.terminals(row):
            x1, y1, x2, y2 = terminal.strap
            box = (x1, y1 - reach, x2, y2 + reach)
            if terminal.net == supply:
                box = (x1, 0.0, x2, box[3]) if row == "n" else (x1, box[1], x2, mid)
                layout.li1(box, supply, terminal=False)
            else:
                layout.li1(box, terminal.net)


def _implants(cell, rules, halves, gaps):
    """nsdm, psdm, npc and hvtp of both halves."""
    width, height = cell.width, rules.t("height")
    overhang = rules.t("well_overhang")
    cell.halves("nsdm", 0, -overhang, width, rules.t("nsdm_top"))
    grow = rules["nsd.5a"]
    for half, mirror in halves:
        tall = [f for f in half.fingers_of("n") if f.top + grow > rules.t("nsdm_top") + 1e-9]
        strips = [s for s in half.strips["n"] if any(f in tall for f in s.fingers)]
        if strips:
            top = max(f.top for f in tall) + grow
            cell.rect("nsdm", min(s.left for s in strips) - grow, 0, max(s.right for s in strips) + grow, top, mirror)
    p_base = min(half.base["p"] for half, _ in halves)
    cell.rect("psdm", 0, p_base - rules["psd.5a"], width, height - p_base + rules["psd.5a"])
    grow = rules["licon.15"] + rules["licon.1"] / 2
    for _, mirror in halves:
        cell.rect("npc", 0, gaps[mirror] - grow, width, gaps[mirror] + grow, mirror)

    # hvtp over every pfet but the standard-threshold ones
    bottom = rules.t("hvtp_bottom")
    notches = []
    for half, mirror in halves:
        standard = [f for f in half.fingers_of("p") if f.vt == "std"]
        if standard:
            space = rules["hvtp.4"]
            x1, x2 = min(f.x for f in standard) - space, max(f.right_edge for f in standard) + space
            top = max(f.top for f in standard) + space
            notches.append((x1, x2, height - top, height - bottom) if mirror else (x1, x2, bottom, top))
    edges = sorted({0.0, width} | {v for n in notches for v in n[:2]})
    for left, right in zip(edges, edges[1:]):
        low, high = bottom, height - bottom
        for x1, x2, y1, y2 in notches:
            if x1 <= left and right <= x2:
                low, high = (y2, high) if y1 <= bottom + 1e-9 else (low, y1)
        # where the notches of both halves overlap, a band narrower than hvtp.1 covers no device
        if high - low >= rules["hvtp.1"] - 1e-9:
            cell.rect("hvtp", left, low, right, high)


def _free_track(router, cell, rules, net, near, rows):
    """The track crossing nearest x = near, in the rows given, where a pin pad keeps a li1 space
    from the li1 of every other net."""
    space = rules["li.3"]
    found = []
    for column in range(cell.sites):
        for row in rows:
            x, y = template.track(rules, column, row)
            x1, y1, x2, y2 = template.li1_pin_box(rules, column, row)
            pad = (x1 - space, y1 - space, x2 + space, y2 + space)
            clash = any(owner != net and box[0] < pad[2] and pad[0] < box[2] and box[1] < pad[3] and pad[1] < box[3]
                        for box, owner in router.fixed["li1"])
            if not clash:
                found.append((abs(x - near), column, row))
    if not found:
        raise ValueError(f"no free track crossing for pin {net}")
    return min(found)[1:]


def _sites(rules, halves):
    right = max(max(s.right for row in half.strips.values() for s in row) for half in halves)
    site = rules.t("site_width")
    return int(-(-(right + rules["difftap.3"] / 2) // site))


def draw(rules, netlist, log=None):
    devices = {m.name: m for m in netlist.mos}
    lower, upper = _place(rules, devices)
    cell = template.frame(rules, "shd_buf_x8", _sites(rules, (lower, upper)))
    router = Router(rules, 0.0, 0.0, cell.width, rules.t("height"), layers=("li1", "met1", "met2"),
                    grid=rules.grid)
    router.log = log
    _rails(router, cell, rules)
    terminals = {}
    joined = set()
    # the upper contact row sits above the li1 that joins the NAND's inner node
    gaps = {False: _gap(rules), True: round(_n_edge(rules, upper) + 2 * rules["li.3"] + rules["li.1"]
                                            + rules["licon.1"] / 2, 6)}
    for half, mirror, recipe in ((lower, False, _lower), (upper, True, _upper)):
        half.draw(cell, mirror)
        layout = Layout(cell, rules, half, mirror, router, terminals, joined, gaps[mirror])
        _straps(layout)
        recipe(layout)
    _implants(cell, rules, [(lower, False), (upper, True)], gaps)

    # pins on the hd grid, wired to their nets by the router
    centres = {**lower.centre, **upper.centre}
    for net, (column, rows) in PINS.items():
        box = template.li1_pin(cell, net, *_free_track(router, cell, rules, net, centres[column], rows))
        router.add("li1", box, net)
        terminals[net].append([("li1", box)])

    # probe labels on one li1 shape of each net
    for net in PROBES:
        x1, y1, x2, y2 = terminals[net][0][0][1]
        cell.label("li1_label", net, (x1 + x2) / 2, (y1 + y2) / 2)

    # a gate tied to a supply reaches the nearest rail of that supply
    half_li = rules.t("li1_rail_width") / 2
    for net in {net for _, net in template.rail_levels(rules)} & set(terminals):
        levels = [y for y, owner in template.rail_levels(rules) if owner == net]
        nearest = {min(levels, key=lambda y: abs(y - (t[0][1][1] + t[0][1][3]) / 2)) for t in terminals[net]}
        for y in sorted(nearest):
            terminals[net].append([("li1", (0.0, y - half_li, cell.width, y + half_li))])

    nets = sorted(net for net in terminals if len(terminals[net]) > 1 and net not in joined)
    router.route_all({net: terminals[net] for net in nets})
    router.finish()
    for layer, box, net in router.wires:
        cell.rect(layer, *box)
    _close(cell, rules, router)
    return cell


def _close(cell, rules, router):
    """Fill the gaps under a spacing between shapes of one net, which the router leaves alone."""
    spaces = {"li1": rules["li.3"], "met1": rules["m1.2"], "met2": rules["m2.2"]}
    widths = {"li1": rules["li.1"], "met1": rules["m1.1"], "met2": rules["m2.1"]}
    for layer, space in spaces.items():
        shapes = {}
        for box, net in router.fixed.get(layer, []):
            shapes.setdefault(net, []).append(box)
        for kind, box, net in router.wires:
            if kind == layer:
                shapes.setdefault(net, []).append(box)
        grow = nm(space / 2)
        for net, boxes in shapes.items():
            region = db.Region([db.Box(nm(b[0]), nm(b[1]), nm(b[2]), nm(b[3])) for b in boxes]).merged()
            filled = region.sized(grow).sized(-grow) - region
            # two small shapes that meet diagonally leave a neck narrower than the layer's width
            # between their inner corners; the box around both fills it
            for hull in _necks(boxes, widths[layer], space):
                filled.insert(db.Box(*(nm(v) for v in hull)))
            if not filled.is_empty():
                cell.cell.shapes(cell.index(layer)).insert(filled)


def _necks(boxes, width, space, small=0.42):
    """Boxes around pairs of small boxes, staggered in x and in y, that meet or that the closing
    joins, where the neck between their inner corners is under width."""
    found = []
    for k, a in enumerate(boxes):
        for b in boxes[k + 1:]:
            if max(a[2] - a[0], a[3] - a[1], b[2] - b[0], b[3] - b[1]) > small:
                continue
            ox = min(a[2], b[2]) - max(a[0], b[0])
            oy = min(a[3], b[3]) - max(a[1], b[1])
            staggered = (a[0] - b[0]) * (a[2] - b[2]) > 0 and (a[1] - b[1]) * (a[3] - b[3]) > 0
            if not staggered or ox <= -space or oy <= -space or (ox < 0 and oy < 0):
                continue
            neck = oy if ox < 0 else ox if oy < 0 else (ox * ox + oy * oy) ** 0.5
            if neck < width - 1e-9:
                found.append((min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])))
    return found
