import math
from dataclasses import dataclass

from timingstrip.devices import Finger, Strip, end_width, sd_width

ROWS = ("n", "p")


@dataclass
class Column:
    """One poly column of a half: a gate in the n row, the p row or both, or a bare poly line.

    line names the net of a poly line that runs through the p row to the middle rail without a p gate.
    at is the least centre x, space extra room on the left, split breaks the diffusion on the left
    in the rows it names, and left pins the left net of a row's finger as {row: net}."""
    name: str
    n: str | None = None
    p: str | None = None
    line: str | None = None
    at: float = 0.0
    space: float = 0.0
    split: str = ""
    left: dict | None = None


class Half:
    """Fingers of one half placed in columns, in coordinates that run from the outer rail inwards.

    folds draws each finger of a device as that many fingers of a part of its width, for a device
    wider than its row; the extracted fingers are parallel and LVS merges them."""

    def __init__(self, rules, devices, columns, n_base, p_base, start, pins=None, most=None, bounds=None, folds=None):
        self.rules = rules
        self.folds = folds or {}
        self.most = most
        self.bounds = bounds
        self.start = start
        self.columns = columns
        self.base = {"n": n_base, "p": p_base}
        self.fingers = {}
        self.centre = {}
        self.strips = {row: [] for row in ROWS}
        self._build(devices, pins or {})

    # fingers and their nets

    def _finger(self, devices, used, name, row):
        if name not in devices:
            raise ValueError(f"the placement names {name}, which the schematic lacks")
        mos = devices[name]
        if mos.kind[0] != row:
            raise ValueError(f"{name} is a {mos.kind}, placed in the {row} row")
        used[name] = used.get(name, 0) + 1
        fold = self.folds.get(name, 1)
        if used[name] > mos.m * fold:
            raise ValueError(f"the placement has more fingers of {name} than its m = {mos.m} times its fold {fold}")
        width = round(mos.w / fold, 6)
        if abs(width / self.rules.grid - round(width / self.rules.grid)) > 1e-6:
            raise ValueError(f"{name} folded {fold} times is {width} um wide, off the grid")
        vt = "hvt" if mos.device.endswith("_hvt") else "std"
        finger = Finger(name, mos.kind, vt, mos.gate, mos.drain, mos.source, mos.l, width, base=self.base[row])
        finger.mos = mos
        return finger

    def _orient(self, row, chain):
        """Left and right nets of each finger of a row, sharing the most terminals."""
        # chain holds (finger, breaks_before, pinned_left)
        options = []
        for finger, _, pinned in chain:
            pair = [(finger.left, finger.right), (finger.right, finger.left)]
            if pinned:
                pair = [p for p in pair if p[0] == pinned] or pair[:0]
                if not pair:
                    raise ValueError(f"{finger.name} has no terminal {pinned}")
            options.append(pair)
        # ties go to the path that shares earlier, so that breaks fall late
        best = [((0, ()), [k]) for k in range(len(options[0]))] if options else []
        for i in range(1, len(options)):
            step = []
            for k, (left, _) in enumerate(options[i]):
                candidates = []
                for (count, flags), path in best:
                    shared = options[i - 1][path[-1]][1] == left and not chain[i][1]
                    candidates.append(((count + shared, flags + (shared,)), path + [k]))
                step.append(max(candidates, key=lambda c: c[0]))
            best = step
        path = max(best, key=lambda c: c[0])[1] if best else []
        for (finger, _, _), pair, k in zip(chain, options, path):
            finger.left, finger.right = pair[k]

    def _build(self, devices, pins):
        rules = self.rules
        used = {}
        chains = {row: [] for row in ROWS}
        line_before = {row: False for row in ROWS}
        for column in self.columns:
            self.fingers[column.name] = {}
            for row in ROWS:
                name = getattr(column, row)
                if name:
                    finger = self._finger(devices, used, name, row)
                    self.fingers[column.name][row] = finger
                    split = row in column.split or line_before[row]
                    chains[row].append((finger, split, (column.left or {}).get(row)))
                    line_before[row] = False
                elif row == "p" and column.line:
                    line_before[row] = True
        for name, mos in devices.items():
            if used.get(name, 0) != mos.m * self.folds.get(name, 1):
                raise ValueError(f"the placement has {used.get(name, 0)} fingers of {name}, the schematic {mos.m}"
                                 + (f" folded {self.folds[name]} times" if name in self.folds else ""))
        for row in ROWS:
            self._orient(row, chains[row])

        # centres, left to right
        end = end_width(rules)
        last = {row: None for row in ROWS}
        free = {row: self.start for row in ROWS}
        poly_right = rules.t("poly_edge") - rules["poly.2"]
        for column in self.columns:
            pair = self.fingers[column.name]
            length = max([f.length for f in pair.values()] + [rules["poly.1a"]])
            centre = max(column.at, pins.get(column.name, 0.0), poly_right + rules["poly.2"] + length / 2)
            for row in ROWS:
                finger = pair.get(row)
                previous = last[row]
                if finger:
                    shared = previous is not None and previous.right == finger.left and row not in column.split
                    if shared:
                        centre = max(centre, previous.right_edge + sd_width(rules, previous, finger) + finger.length / 2)
                    else:
                        start = free[row]
                        if previous is not None:
                            start = max(start, previous.right_edge + end + rules["difftap.3"])
                        centre = max(centre, start + end + finger.length / 2)
                elif row == "p" and column.line:
                    if previous is not None:
                        centre = max(centre, previous.right_edge + end + rules["poly.4"] + length / 2)
                    centre = max(centre, free[row] + rules["poly.4"] + length / 2)
            grid = rules.grid
            centre = round(grid * math.ceil((centre + column.space) / grid - 1e-6), 6)
            self.centre[column.name] = centre
            for row in ROWS:
                finger = pair.get(row)
                if finger:
                    finger.x = round(centre - finger.length / 2, 6)
                    previous = last[row]
                    shared = previous is not None and previous.right == finger.left and row not in column.split
                    if shared:
                        self.strips[row][-1].append(finger)
                    else:
                        self.strips[row].append([finger])
                    last[row] = finger
                elif row == "p" and column.line:
                    if last[row] is not None:
                        free[row] = max(free[row], last[row].right_edge + end + rules["difftap.3"])
                        last[row] = None
                    free[row] = max(free[row], centre + length / 2 + rules["poly.4"])
            poly_right = centre + length / 2
        self.strips = {row: [Strip(rules, fingers, self.most, self.bounds) for fingers in strips]
                       for row, strips in self.strips.items()}

    def fingers_of(self, row):
        return [pair[row] for pair in self.fingers.values() if row in pair]

    def finger(self, column, row):
        return self.fingers[column][row]

    def terminals(self, row, net=None):
        found = [t for strip in self.strips[row] for t in strip.terminals]
        return [t for t in found if net is None or t.net == net]

    def draw(self, cell, mirror):
        for row in ROWS:
            for strip in self.strips[row]:
                strip.draw(cell, mirror)
