from timingstrip import halves
from timingstrip.devices import poly_contact
from timingstrip.place import Column, Half

LEF_CLASS = "CORE"
DIRECTIONS = {"CLK": "INPUT", "CLKS": "INPUT", "D": "INPUT", "Q": "OUTPUT", "ERR": "OUTPUT"}

# Liberty view: IQ is the main flop on CLK and IS the shadow latch, open while CLKS is high. The
# loads reach ten kit inv_1 inputs and the slews the kit's largest transition; pulse widths are
# searched only at slews whose ramp is shorter than the narrowest pulse that works
FUNCTIONS = {"Q": "IQ", "ERR": "IQ ^ IS"}
STATES = {"IQ": ("ff", "CLK", "D"), "IS": ("latch", "CLKS", "D")}
# the net that holds each state, given to the operating point of a characterisation start; the
# master follows D while CLK is low
STATE_NODES = {"sl": "IQ", "h": "IS", "m": "CLK & IQ | !CLK & D"}
DESIGN_LOAD_PF = 0.005
SLEWS_NS = (0.01, 0.05, 0.15, 0.5, 1.5)
LOADS_PF = (0.002, 0.005, 0.01, 0.025, 0.05)
PULSE_SLEWS_NS = (0.01, 0.05)
# ERR is within 20 % of its rail 1.7 ns after a CLK edge at ss and 125 C into the largest load, on
# the schematic
SETTLE_NS = 2.5

# master, slave and shadow state nets labelled for probes
PROBES = ("m", "sl", "h")

# the CLK inverter alone, the second one with the master and its inverter, then the slave between
# its inverter and Q's inverter, whose gates on slb meet. The n and p clock gates of a C2MOS stage
# come in opposite orders, so each stage's clock pair takes three columns: the middle one joins an
# n and a p gate of one clock, and the outer two hold one gate each
LOWER = [
    Column("k1", n="xk1n", p="xk1p"),
    Column("k2", n="xk2n", p="xk2p"),
    Column("m1", n="xm1n", p="xm1p", space=0.69),
    Column("m2", n="xm2n"),
    Column("m4", n="xm4n", p="xm2p"),
    Column("m4p", p="xm4p"),
    Column("m3", n="xm3n", p="xm3p"),
    Column("m5", n="xm5n", p="xm5p"),
    Column("s5", n="xs5n", p="xs5p", space=0.69),
    Column("s1", n="xs1n", p="xs1p", space=0.69),
    Column("s2", n="xs2n"),
    Column("s4", n="xs4n", p="xs2p"),
    Column("s4p", p="xs4p"),
    Column("s3", n="xs3n", p="xs3p"),
    Column("q", n="xqn", p="xqp", space=0.69),
]

# both CLKS inverters, then the shadow latch with its inverter, the AOI22 and the ERR inverter
UPPER = [
    Column("w1", n="xw1n", p="xw1p"),
    Column("w2", n="xw2n", p="xw2p"),
    Column("h5", n="xh5n", p="xh5p", space=0.69),
    Column("h3", n="xh3n", p="xh3p"),
    Column("h4", n="xh4n"),
    Column("h2", n="xh2n", p="xh4p"),
    Column("h2p", p="xh2p"),
    Column("h1", n="xh1n", p="xh1p", space=0.69),
    Column("x2", n="xx2n", p="xx2p", space=0.69),
    Column("x1", n="xx1n"),
    Column("x3", n="xx3n", p="xx3p"),
    Column("x4", n="xx4n", p="xx4p"),
    Column("x1p", p="xx1p"),
    Column("e", n="xen", p="xep", space=0.69),
]

# the clocks are routed first, while the contact rows are still open
FIRST = ("ckb", "ck", "skb", "sk")

CROWD = 0.0

# pins on the hd track grid, each near the first x given and in the rows given
PINS = {"CLK": ("k1", range(2, 5)), "D": ("m1", range(2, 5)), "Q": ("q", range(0, 8)),
        "CLKS": ("w1", range(11, 14)), "ERR": ("e", range(8, 16))}


def _runs(half):
    """Neighbouring columns whose gates share a net, as (net, names) from left to right."""
    runs = []
    for column in half.columns:
        gates = {finger.gate for finger in half.fingers[column.name].values()}
        if len(gates) != 1:
            raise ValueError(f"column {column.name} joins gates of {', '.join(sorted(gates))}")
        net = gates.pop()
        if runs and runs[-1][0] == net:
            runs[-1][1].append(column.name)
        else:
            runs.append((net, [column.name]))
    return runs


def _contact_x(half, names):
    grid = half.rules.grid
    return round(grid * round((half.centre[names[0]] + half.centre[names[-1]]) / 2 / grid), 6)


def _apart(rules):
    """Least distance between the centres of two gate contacts in the contact row."""
    size = rules["licon.1"]
    return max(size + 2 * rules["li.5"] + rules["li.3"], size + 2 * rules["licon.8"] + rules["poly.2"])


def _build(rules, devices, columns, n_base, p_base):
    """One half, with each run of gates moved right until its contact clears the one before."""
    start = halves.row_start(rules)
    bounds = halves.bounds(rules)
    apart = _apart(rules)
    at = {}
    for _ in range(len(columns) + 1):
        moved = [Column(c.name, c.n, c.p, c.line, max(c.at, at.get(c.name, 0.0)), c.space, c.split, c.left)
                 for c in columns]
        half = Half(rules, devices, moved, n_base, p_base, start, bounds=bounds)
        runs = _runs(half)
        for (_, one), (_, other) in zip(runs, runs[1:]):
            short = apart - (_contact_x(half, other) - _contact_x(half, one))
            if short > 1e-9:
                first = other[0]
                at[first] = round(half.centre[first] + (2 * short if len(other) > 1 else short), 6)
                break
        else:
            return half
    raise ValueError("the gate contacts do not settle")


def _place(rules, devices):
    chosen = halves.split(devices, LOWER, UPPER)
    n_base = rules.t("nfet_bottom")
    lower = _build(rules, chosen["lower"], LOWER, n_base, rules.t("well_bottom") + rules["difftap.8"])
    upper = _build(rules, chosen["upper"], UPPER, n_base, halves.upper_base(rules, lower, chosen["upper"]))
    return lower, upper


def _contact(layout, net, x):
    """A gate contact in the contact row whose met1 pad lies along it, leaving met1 room above and below."""
    box = poly_contact(layout.cell, layout.rules, x, layout.gap, layout.mirror, poly="y", li="x", npc=False)
    layout.li1(box, net, terminal=False)
    outer = layout.outer(box)
    pad = layout.router.access(round((outer[0] + outer[2]) / 2, 6), round((outer[1] + outer[3]) / 2, 6), net)
    layout.terminals.setdefault(net, []).append([("li1", outer), ("met1", pad)])


def _gates(layout):
    """Gates of a column joined across the contact row, one contact for each run of one net."""
    rules, half, gap = layout.rules, layout.half, layout.gap
    width = rules["poly.1a"]
    halves.through(layout)
    for net, names in _runs(half):
        for name in names:
            pair = half.fingers[name]
            if len(pair) == 1:
                layout.stub(name, next(iter(pair)), gap)
        if len(names) > 1:
            # poly as tall as the contact's pad fills between the gates, so that no notch is left
            # beside the pad
            left, right = half.centre[names[0]], half.centre[names[-1]]
            reach = rules["licon.1"] / 2 + rules["licon.8a"]
            layout.rect("poly", left - width / 2, gap - reach, right + width / 2, gap + reach)
        _contact(layout, net, _contact_x(half, names))


def draw(rules, netlist, log=None):
    devices = {m.name: m for m in netlist.mos}
    lower, upper = _place(rules, devices)
    gap = halves.gap_centre(rules)
    cell, router, terminals, joined = halves.start(rules, "edff_x1", [(lower, False, _gates), (upper, True, _gates)],
                                                   {False: gap, True: gap}, log)
    # every column has a gate contact, so met1 beside their pads is priced as any other met1; at
    # the router's usual price the wiring moves to met2 and crowds it
    router.cost["crowd"] = CROWD
    halves.finish(cell, rules, router, terminals, joined, PINS, {**lower.centre, **upper.centre}, PROBES, FIRST)
    return cell
