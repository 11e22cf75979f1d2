import time

import klayout.db as db

from timingstrip import template
from timingstrip.devices import poly_contact
from timingstrip.draw import contacts, nm
from timingstrip.route import Router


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


def bounds(rules):
    """Lowest and highest y of signal li1 in a half, a li1 space from the rails' li1."""
    half_li = rules.t("li1_rail_width") / 2
    return (half_li + rules["li.3"], rules.t("height") / 2 - half_li - rules["li.3"])


def gap_centre(rules):
    """Centre of the gate contact row between the n and p rows, as the kit's cells place it."""
    n_top = rules.t("nsdm_top") - rules["nsd.5a"]
    return round(n_top + rules["licon.14"] + rules["licon.1"] / 2, 6)


def row_start(rules):
    """Least x of the first diffusion of a row, clear of the cell's edge for every implant."""
    return max(rules["difftap.3"] / 2, rules["nsd.5a"], rules["psd.5a"])


def upper_base(rules, lower, upper_devices):
    """Base of the upper half's pfets: they end a poly space short of the end caps of the lower
    ones and, their diffusion mirrored, a diffusion space short of the lower diffusion."""
    height = rules.t("height")
    lower_top = max(f.top for f in lower.fingers_of("p"))
    p_top = min(height - lower_top - rules["difftap.3"],
                height - lower_top - 2 * rules["poly.8"] - rules["poly.2"])
    base = round(p_top - max(m.w for m in upper_devices.values() if m.kind == "pfet"), 6)
    if base < rules.t("well_bottom") + rules["difftap.8"] - 1e-9:
        raise ValueError(f"the upper pfets start at {base}, inside the well's enclosure")
    return base


def through(layout):
    """Poly between the n and p gates of a column that share a net."""
    for column in layout.half.columns:
        pair = layout.half.fingers[column.name]
        if len(pair) == 2 and pair["n"].gate == pair["p"].gate:
            narrow = min(pair.values(), key=lambda f: f.length)
            layout.rect("poly", narrow.x, pair["n"].top, narrow.right_edge, pair["p"].base)


def jumper(layout, row, net):
    """li1 joining the terminals of one net in a row, a li1 space beyond their straps."""
    rules = layout.rules
    reach, space, width = rules["li.5"], rules["li.3"], rules["li.1"]
    terminals = layout.half.terminals(row, net)
    if len(terminals) < 2:
        raise ValueError(f"{net} has {len(terminals)} terminals in the {row} row")
    if row == "n":
        low = n_edge(rules, layout.half) + space
        high = low + width
    else:
        edge = min(t.strap[1] for t in layout.half.terminals(row)) - reach - space
        low, high = edge - width, edge
    for terminal in terminals:
        x1, y1, x2, y2 = terminal.strap
        layout.li1((x1, min(y1 - reach, low), x2, max(y2 + reach, high)), net, terminal=False)
    layout.li1((min(t.x1 for t in terminals), low, max(t.x2 for t in terminals), high), net, terminal=False)
    layout.joined.add(net)


def n_edge(rules, half):
    """Top of the n row's li1: its straps, or the li1 that an mcon on one needs clear of the rail."""
    straps = max(t.strap[3] for t in half.terminals("n")) + rules["li.5"]
    return max(straps, mcon_top(rules))


def lowest_mcon(rules, pad):
    """Lowest centre of an mcon whose met1 pad reaches pad below it and keeps a met1 space from
    the VGND rail."""
    return rules.t("rail_width") / 2 + rules["m1.2"] + pad


def mcon_top(rules):
    """Top of the li1 that an mcon needs at its lowest place clear of the VGND rail's met1."""
    return lowest_mcon(rules, rules["ct.1"] / 2 + rules["m1.4"]) + rules["ct.1"] / 2


def rails(router, cell, rules):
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


def straps(layout):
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


def implants(cell, rules, halves, gaps):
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
    space = rules["hvtp.4"]
    for half, mirror in halves:
        for standard in _standard_runs(half):
            x1, x2 = min(f.x for f in standard) - space, max(f.right_edge for f in standard) + space
            # a notch near a side of the cell reaches it rather than leave hvtp narrower than hvtp.1
            x1 = 0.0 if x1 < rules["hvtp.1"] - 1e-9 else x1
            x2 = width if width - x2 < rules["hvtp.1"] - 1e-9 else x2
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


def _standard_runs(half):
    """Standard-threshold pfets of a half in runs that no hvt pfet interrupts, left to right."""
    runs, run = [], []
    for finger in sorted(half.fingers_of("p"), key=lambda f: f.x):
        if finger.vt == "std":
            run.append(finger)
        elif run:
            runs.append(run)
            run = []
    return runs + [run] if run else runs


def free_track(router, cell, rules, net, near, rows):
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


def sites(rules, halves):
    right = max(max(s.right for row in half.strips.values() for s in row) for half in halves)
    site = rules.t("site_width")
    return int(-(-(right + rules["difftap.3"] / 2) // site))


def split(devices, lower, upper):
    """The devices that each half's columns name, checked against the schematic."""
    chosen = {}
    for name, columns in (("lower", lower), ("upper", upper)):
        names = {n for column in columns for n in (column.n, column.p) if n}
        unknown = names - set(devices)
        if unknown:
            raise ValueError(f"the placement names {', '.join(sorted(unknown))}, which the schematic lacks")
        chosen[name] = {n: devices[n] for n in names}
    missing = set(devices) - set(chosen["lower"]) - set(chosen["upper"])
    if missing:
        raise ValueError(f"the placement lacks {', '.join(sorted(missing))}")
    return chosen


def start(rules, name, halves, gaps, log=None):
    """The frame, router, terminals and joined nets of a cell of two halves; halves holds
    (half, mirror, recipe), and each recipe draws its half's gates on its Layout."""
    cell = template.frame(rules, name, sites(rules, [half for half, _, _ in halves]))
    router = Router(rules, 0.0, 0.0, cell.width, rules.t("height"), layers=("li1", "met1", "met2"),
                    grid=rules.grid)
    router.log = log
    rails(router, cell, rules)
    terminals = {}
    joined = set()
    for half, mirror, recipe in halves:
        half.draw(cell, mirror)
        layout = Layout(cell, rules, half, mirror, router, terminals, joined, gaps[mirror])
        straps(layout)
        recipe(layout)
    implants(cell, rules, [(half, mirror) for half, mirror, _ in halves], gaps)
    return cell, router, terminals, joined


def finish(cell, rules, router, terminals, joined, pins, centres, probes, first=()):
    """Pins, probe labels and supply gates, then every net routed and drawn.

    pins maps a pin to a column, near whose centre it goes, and the track rows it may take.
    The nets in first are routed in that order ahead of the rest, which follow by name."""
    # pins on the hd grid, wired to their nets by the router
    for net, (column, rows) in pins.items():
        box = template.li1_pin(cell, net, *free_track(router, cell, rules, net, centres[column], rows))
        router.add("li1", box, net)
        terminals[net].append([("li1", box)])

    # probe labels on one li1 shape of each net
    for net in probes:
        x1, y1, x2, y2 = terminals[net][0][0][1]
        cell.label("li1_label", net, (x1 + x2) / 2, (y1 + y2) / 2)

    # a gate tied to a supply reaches the nearest rail of that supply
    half_li = rules.t("li1_rail_width") / 2
    for net in {net for _, net in template.rail_levels(rules)} & set(terminals):
        levels = [y for y, owner in template.rail_levels(rules) if owner == net]
        nearest = {min(levels, key=lambda y: abs(y - (t[0][1][1] + t[0][1][3]) / 2)) for t in terminals[net]}
        for y in sorted(nearest):
            terminals[net].append([("li1", (0.0, y - half_li, cell.width, y + half_li))])

    nets = route_order(sorted(net for net in terminals if len(terminals[net]) > 1 and net not in joined), first)
    started = time.process_time()
    router.route_all({net: terminals[net] for net in nets})
    cell.route_s = time.process_time() - started
    router.finish()
    for layer, box, net in router.wires:
        cell.rect(layer, *box)
    close(cell, rules, router)


def route_order(nets, first):
    """The nets in first, in that order, then the rest as given; each of first must be a net."""
    unknown = [net for net in first if net not in nets]
    if unknown:
        raise ValueError(f"nets to route first that have nothing to route: {', '.join(unknown)}")
    return list(first) + [net for net in nets if net not in first]


def close(cell, rules, router):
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
        regions = {net: db.Region([db.Box(nm(b[0]), nm(b[1]), nm(b[2]), nm(b[3])) for b in boxes]).merged()
                   for net, boxes in shapes.items()}
        for net, boxes in shapes.items():
            region = regions[net]
            filled = region.sized(grow).sized(-grow) - region
            # two small shapes that meet diagonally leave a neck narrower than the layer's width
            # between their inner corners; the box around both fills it
            for hull in necks(boxes, widths[layer], space):
                filled.insert(db.Box(*(nm(v) for v in hull)))
            if filled.is_empty():
                continue
            # a fill that would come nearer than the space to another net is left out: the inner
            # corner that it would round off is no violation
            others = db.Region()
            for other, shape in regions.items():
                if other != net:
                    others += shape
            kept = db.Region()
            for piece in filled.merged().each():
                alone = db.Region(piece)
                if alone.separation_check(others, nm(space)).is_empty() and alone.interacting(others).is_empty():
                    kept.insert(piece)
            if not kept.is_empty():
                cell.cell.shapes(cell.index(layer)).insert(kept)


def necks(boxes, width, space, small=0.42):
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


def gate_capacitors(rules, netlist, name):
    """(nfet width, pfet width, length) of a cell of gate capacitors: two nfets of one size and two
    pfets of one size, one of each in each half, all at one length and each in the device table."""
    found = {}
    for kind in ("nfet", "pfet"):
        devices = netlist.devices(kind)
        sizes = {(m.w, m.l) for m in devices}
        if len(devices) != 2 or len(sizes) != 1:
            raise ValueError(f"{name} needs two {kind}s of one size, one in each half")
        found[kind] = sizes.pop()
    if abs(found["nfet"][1] - found["pfet"][1]) > 1e-9:
        raise ValueError(f"{name} draws every gate at one length")
    for m in netlist.mos:
        if not rules.device(m.device).allows(m.w, m.l):
            raise ValueError(f"{m.name}: {m.device} {m.w} x {m.l} is not in the device table")
    return found["nfet"][0], found["pfet"][0], found["nfet"][1]


def rail_straps(cell, rules, columns, nfet, pfet):
    """Source and drain contacts of gate capacitors in each column, on the nfet's and pfet's
    (low, high) diffusion, each column strapped in li1 to the near rail."""
    size = rules["licon.1"]
    li_over = rules["li.5"]
    for x in columns:
        for (low, high), rail in ((nfet, 0.0), (pfet, cell.height / 2)):
            rows = contacts(low + rules["licon.5c"], high - rules["licon.5c"], size, rules["licon.2"], rules.grid)
            for y in rows:
                cell.halves("licon", x, y, x + size, y + size)
            if rail == 0.0:
                cell.halves("li1", x, 0, x + size, rows[-1] + size + li_over)
            else:
                cell.halves("li1", x, rows[0] - li_over, x + size, rail)
