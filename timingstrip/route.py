import bisect
import heapq
import math

import numpy as np

# wires on li1, met1 and met2, an mcon between li1 and met1 and a via between met1 and met2;
# boxes are (x1, y1, x2, y2) in um
LAYERS = ("li1", "met1", "met2")
CUTS = {"mcon": ("li1", "met1"), "via": ("met1", "met2")}


class RouteError(ValueError):
    pass


def _rounded(box):
    return tuple(round(v, 6) for v in box)


# The search keeps its costs as Python floats but adds and compares them by numpy 2's rules for a
# cut's float32 price, a wire's float64 price and a source's Python 0.0, because every tie in the
# queue decides a route. The three kinds below apply those rules where they differ from float64.

class _Single(float):
    """A float32 cost: added to another in float32, less 1e-12 in float32, otherwise a float64."""
    __slots__ = ()

    def __add__(self, other):
        if type(other) is _Single:
            return _Single(np.float32(self) + np.float32(other))
        return float(self) + other

    def __sub__(self, other):
        return float(np.float32(self) - other)


class _Start(float):
    """A source's cost of 0.0, to which a float32 price adds as a float32."""
    __slots__ = ()

    def __add__(self, other):
        if type(other) is _Single:
            return other
        return float(self) + other


class _Estimate(_Single):
    """A source's key in the queue, which a float32 key compares with in float32."""
    __slots__ = ("single",)

    def __new__(cls, value):
        made = super().__new__(cls, value)
        made.single = float(np.float32(value))
        return made

    def _own(self, other):
        return self.single if type(other) is _Single else float(self)

    def __eq__(self, other):
        return self._own(other) == float(other)

    def __ne__(self, other):
        return self._own(other) != float(other)

    def __lt__(self, other):
        return self._own(other) < float(other)

    def __le__(self, other):
        return self._own(other) <= float(other)

    def __gt__(self, other):
        return self._own(other) > float(other)

    def __ge__(self, other):
        return self._own(other) >= float(other)

    __hash__ = float.__hash__


class Router:
    """Connects the terminals of each net on li1 and met1 in a rectangle, keeping the spacing rules.

    Wire centre lines run on a grid of candidate coordinates taken from the edges of what is
    drawn, so that a wire can pass at exactly the least spacing, and a raster of the area at the
    manufacturing grid tells which centre positions each net may use. Nets are routed in rounds
    in which the wires of the other nets cost rather than block; a place that two nets still
    share costs more in the next round, until no two nets share one."""

    def __init__(self, rules, x1, y1, x2, y2, layers=("li1", "met1"), grid=None):
        self.rules = rules
        # a coarser raster than the manufacturing grid only keeps wires further apart
        self.grid = grid or rules.grid
        self.area = (x1, y1, x2, y2)
        self.layers = tuple(layers)
        self.cuts = {cut: pair for cut, pair in CUTS.items() if set(pair) <= set(self.layers)}
        self.nx = int(round((x2 - x1) / self.grid)) + 1
        self.ny = int(round((y2 - y1) / self.grid)) + 1
        self.half = {"li1": rules["li.1"] / 2, "met1": rules["m1.1"] / 2}
        self.space = {"li1": rules["li.3"], "met1": rules["m1.2"], "mcon": rules["ct.2"]}
        # metal over a cut: the one-side enclosure along one axis, the least enclosure across it
        self.size = {"mcon": rules["ct.1"] / 2}
        self.pads = {"mcon": {"met1": (rules["ct.1"] / 2 + rules["m1.5"], rules["ct.1"] / 2 + rules["m1.4"])}}
        if "met2" in self.layers:
            self.half["met2"] = rules["m2.1"] / 2
            self.space.update({"met2": rules["m2.2"], "via": rules["via.2"]})
            self.size["via"] = rules["via.1a"] / 2
            self.pads["via"] = {"met1": (rules["via.1a"] / 2 + rules["via.5a"], rules["via.1a"] / 2 + rules["via.4a"]),
                                "met2": (rules["via.1a"] / 2 + rules["m2.5"], rules["via.1a"] / 2 + rules["m2.4"])}
        self.fixed = {name: [] for name in self.layers + tuple(self.cuts)}
        self.routes = {}
        self.spare = []
        self.kept = []
        # met1 runs best along x and met2 along y
        self.cost = {"li1": 2.0, "met1": 1.0, "met2": 1.0, "mcon": 0.5, "via": 0.5, "bend": 0.15, "crowd": 4.0,
                     "share": 1.0, "through": 8.0, "across": {"met1": ("y", 1.0), "met2": ("x", 2.0)}}
        self.step = 0.1
        self.log = None
        self.history = {name: np.zeros((self.ny, self.nx), dtype=np.float32) for name in self.fixed}

    def add(self, layer, box, net):
        self.fixed[layer].append((_rounded(box), net))

    def access(self, x, y, net, along="x"):
        """An mcon with its met1 pad, long along x or y, on a terminal that other wires may hem in;
        returns the pad.

        finish() takes away a pad that no wire of its net reaches."""
        long, short = self.pads["mcon"]["met1"]
        wide, narrow = (long, short) if along == "x" else (short, long)
        pad = _rounded((x - wide, y - narrow, x + wide, y + narrow))
        size = self.size["mcon"]
        cut = _rounded((x - size, y - size, x + size, y + size))
        self.add("mcon", cut, net)
        self.add("met1", pad, net)
        self.spare.append((pad, cut, net))
        return pad

    def finish(self):
        for pad, cut, net in self.spare:
            used = any(layer == "met1" and box[0] < pad[2] and pad[0] < box[2] and box[1] < pad[3] and pad[1] < box[3]
                       for layer, box in self.routes.get(net, []))
            if used:
                self.kept += [("met1", pad, net), ("mcon", cut, net)]
            else:
                self.fixed["met1"].remove((pad, net))
                self.fixed["mcon"].remove((cut, net))

    @property
    def wires(self):
        return [(layer, box, net) for net, shapes in self.routes.items() for layer, box in shapes] + self.kept

    # rasters

    def _index(self, value, axis, up):
        step = (value - self.area[axis]) / self.grid
        return int(math.floor(step + 1e-6)) + 1 if up else int(math.ceil(step - 1e-6)) - 1

    def _window(self, box, grow, grow_y=None):
        # lattice points strictly inside the box grown by grow (and by grow_y up and down)
        grow_y = grow if grow_y is None else grow_y
        i1 = max(self._index(box[0] - grow, 0, True), 0)
        i2 = min(self._index(box[2] + grow, 0, False), self.nx - 1)
        j1 = max(self._index(box[1] - grow_y, 1, True), 0)
        j2 = min(self._index(box[3] + grow_y, 1, False), self.ny - 1)
        return (slice(j1, j2 + 1), slice(i1, i2 + 1)) if i1 <= i2 and j1 <= j2 else None

    def _mark(self, mask, box, grow, grow_y=None, value=True):
        window = self._window(box, grow, grow_y)
        if window:
            if value is True:
                mask[window] = True
            else:
                mask[window] += value

    def _edges(self, mask, half):
        # wires keep half a spacing inside the sides of the area
        edge = self._index(self.area[0] + half, 0, False)
        mask[:, :max(edge + 1, 0)] = True
        edge = self._index(self.area[2] - half, 0, True)
        mask[:, max(edge, 0):] = True

    def _hard(self, net, walls=False):
        """Centre positions that the fixed shapes of other nets forbid, and their wires when walls is set."""
        fixed = {layer: list(shapes) for layer, shapes in self.fixed.items()}
        if walls:
            for other, made in self.routes.items():
                if other != net:
                    for layer, box in made:
                        fixed[layer].append((box, other))
        masks = {}
        for layer in self.layers:
            mask = np.zeros((self.ny, self.nx), dtype=bool)
            for box, owner in fixed[layer]:
                if owner != net:
                    self._mark(mask, box, self.half[layer] + self.space[layer])
            self._edges(mask, self.space[layer] / 2 + self.half[layer])
            masks[layer] = mask
        # a cut fits where both of its metal pads fit, lying either way
        for cut, (low, high) in self.cuts.items():
            for name, turn in (("_x", False), ("_y", True)):
                mask = masks[low].copy() if cut == "mcon" else np.zeros((self.ny, self.nx), dtype=bool)
                for metal, (along, across) in self.pads[cut].items():
                    along_x, along_y = (across, along) if turn else (along, across)
                    for box, owner in fixed[metal]:
                        if owner != net:
                            self._mark(mask, box, along_x + self.space[metal], along_y + self.space[metal])
                    self._edges(mask, self.space[metal] / 2 + along_x)
                masks[cut + name] = mask
            mask = masks[cut + "_x"] & masks[cut + "_y"]
            # cuts keep their spacing within one net too
            for box, _ in fixed[cut]:
                self._mark(mask, box, self.size[cut] + self.space[cut])
            masks[cut] = mask | masks[low] | masks[high]
        return masks

    def _soft(self, net, share):
        """What the wires of the other nets and the history of shared places cost at each position."""
        costs = {name: self.history[name].copy() for name in self.history}
        for other, shapes in self.routes.items():
            if other == net:
                continue
            for layer, box in shapes:
                if layer in self.layers:
                    self._mark(costs[layer], box, self.half[layer] + self.space[layer], value=share)
                    for cut, pads in self.pads.items():
                        if cut in self.cuts and layer in pads:
                            self._mark(costs[cut], box, pads[layer][0] + self.space[layer], value=share)
                elif layer in self.cuts:
                    self._mark(costs[layer], box, self.size[layer] + self.space[layer], value=share)
        # met1 across the column above and below another net's mcon pad would shut its way out
        crowd = np.zeros((self.ny, self.nx), dtype=np.float32)
        for pad, _, owner in self.spare:
            if owner != net:
                column = (pad[0], self.area[1], pad[2], self.area[3])
                self._mark(crowd, column, self.half["met1"] + self.space["met1"], 0.0, value=1.0)
        costs["met1"] += np.minimum(crowd, 1.0) * self.cost["crowd"]
        return costs

    # candidate coordinates

    def _snap(self, value, axis):
        return round(self.area[axis] + self.grid * round((value - self.area[axis]) / self.grid), 6)

    def _candidates(self, net, terminals):
        xs, ys = set(), set()
        shapes = [(layer, box, owner) for layer in self.layers for box, owner in self.fixed[layer]]
        shapes += [(layer, box, owner) for owner, made in self.routes.items() for layer, box in made
                   if layer in self.layers]
        for layer, box, owner in shapes:
            if owner != net:
                grow = self.half[layer] + self.space[layer]
                xs.update((box[0] - grow, box[2] + grow))
                ys.update((box[1] - grow, box[3] + grow))
        for terminal in terminals:
            for layer, box in terminal:
                h = self.half[layer]
                xs.update(((box[0] + box[2]) / 2, box[0] + h, box[2] - h))
                ys.update(((box[1] + box[3]) / 2, box[1] + h, box[3] - h))
        xs.update(self.area[0] + k * self.step for k in range(int((self.area[2] - self.area[0]) / self.step) + 1))
        ys.update(self.area[1] + k * self.step for k in range(int((self.area[3] - self.area[1]) / self.step) + 1))

        def clip(values, axis):
            return sorted({self._snap(v, axis) for v in values if self.area[axis] <= v <= self.area[axis + 2]})
        return clip(xs, 0), clip(ys, 1)

    # rounds

    def route_all(self, nets, rounds=40):
        """Route nets given as a dict of net to terminals; a terminal is a list of (layer, box).

        Each net is first routed in turn around those before it. Nets that are still left
        when a budget of rip-ups is spent go to rounds in which the others' wires cost
        rather than block."""
        nets = {net: [t if isinstance(t[0], tuple) else [("li1", t)] for t in terminals]
                for net, terminals in nets.items() if len(terminals) > 1}
        # each net in turn; one that finds no way goes through the others at a price, and
        # the nets in its way are taken up and routed again after it
        queue = list(nets)
        budget = 3 * len(queue)
        self.routes = {}
        while queue and budget:
            budget -= 1
            net = queue.pop(0)
            if self.log:
                self.log(f"route {net}, {len(queue)} queued")
            try:
                self.routes[net] = self._route(net, nets[net], None)
                continue
            except RouteError:
                pass
            made = self._route(net, nets[net], self.cost["through"], walls=False)
            blockers = self._blockers(net, made)
            for other in blockers:
                del self.routes[other]
            self.routes[net] = made
            queue += sorted(blockers)
        if not queue:
            return
        share = self.cost["share"]
        todo = list(nets)
        for round_ in range(rounds):
            if self.log:
                self.log(f"round {round_}: {', '.join(todo)}")
            for net in todo:
                self.routes[net] = []
                self.routes[net] = self._route(net, nets[net], share)
            clashes = self._clashes()
            if not clashes:
                return
            todo = [net for net in nets if net in clashes]
            share *= 1.3
        raise RouteError(f"nets still share places after {rounds} rounds: {', '.join(sorted(clashes))}")

    def _blockers(self, net, made):
        """Nets whose wires come too close to the given shapes of net."""
        found = set()
        for other, shapes in self.routes.items():
            if other == net:
                continue
            for layer, box in made:
                space = self.space[layer]
                if any(layer2 == layer and box2[0] < box[2] + space and box[0] < box2[2] + space
                       and box2[1] < box[3] + space and box[1] < box2[3] + space for layer2, box2 in shapes):
                    found.add(other)
                    break
        return found

    def _clashes(self):
        """Nets whose wires come too close to those of another net; the places get history."""
        found = set()
        items = [(net, layer, box) for net, made in self.routes.items() for layer, box in made]
        for k, (net, layer, box) in enumerate(items):
            space = self.space[layer]
            for other, layer2, box2 in items[k + 1:]:
                if other == net or layer2 != layer:
                    continue
                if box2[0] < box[2] + space and box[0] < box2[2] + space and \
                        box2[1] < box[3] + space and box[1] < box2[3] + space:
                    found.update((net, other))
                    overlap = (max(box[0], box2[0]), max(box[1], box2[1]), min(box[2], box2[2]), min(box[3], box2[3]))
                    grow = space + (self.half[layer] if layer in self.layers else self.size[layer])
                    self._mark(self.history[layer], overlap, grow, value=1.0)
        return found

    # one net

    def _route(self, net, terminals, share, walls=None):
        hard = self._hard(net, walls=share is None if walls is None else walls)
        soft = self._soft(net, share or 0.0)
        xs, ys = self._candidates(net, terminals)
        graph = self._graph(xs, ys, hard, soft)

        def nodes(terminal):
            found = []
            for layer, box in terminal:
                h = self.half[layer]
                i1, i2 = bisect.bisect_left(xs, box[0] + h - 1e-6), bisect.bisect_right(xs, box[2] - h + 1e-6)
                j1, j2 = bisect.bisect_left(ys, box[1] + h - 1e-6), bisect.bisect_right(ys, box[3] - h + 1e-6)
                found += [(layer, i, j) for i in range(i1, i2) for j in range(j1, j2)]
            if not found:
                raise RouteError(f"{net}: terminal {terminal} lies on no candidate point")
            return found

        own = [(layer, box) for terminal in terminals for layer, box in terminal]
        tree = set(nodes(terminals[0]))
        left = list(terminals[1:])
        made = []
        while left:
            goals = {}
            for k, terminal in enumerate(left):
                for node in nodes(terminal):
                    goals[node] = k
            path = self._search(tree, goals, graph, hard, own + made)
            if path is None:
                raise RouteError(f"{net}: no route to {[left[k] for k in sorted(set(goals.values()))]}")
            new = self._shapes(path, xs, ys, hard)
            # the search keeps a cut clear of the cuts already made, not of an earlier one on its
            # own path; such a path is refused and sought again without the later cut's place
            crowded = self._crowded(new)
            if crowded:
                layer, box = crowded
                self._mark(hard[layer], box, self.size[layer] + self.space[layer])
                continue
            reached = goals[path[-1]]
            tree.update(path)
            tree.update(nodes(left[reached]))
            for layer, box in new:
                if layer in self.cuts:
                    self._mark(hard[layer], box, self.size[layer] + self.space[layer])
            made += new
            del left[reached]
        return made

    def _crowded(self, shapes):
        """The later of the first two cuts of one kind among shapes that are closer than their space."""
        cuts = [(layer, box) for layer, box in shapes if layer in self.cuts]
        for k, (layer, box) in enumerate(cuts):
            for other, earlier in cuts[:k]:
                if other != layer:
                    continue
                dx = max(0.0, earlier[0] - box[2], box[0] - earlier[2])
                dy = max(0.0, earlier[1] - box[3], box[1] - earlier[3])
                if dx * dx + dy * dy < self.space[layer] ** 2 - 1e-9:
                    return layer, box
        return None

    def _lattice(self, x, y):
        return (int(round((y - self.area[1]) / self.grid)), int(round((x - self.area[0]) / self.grid)))

    def _graph(self, xs, ys, hard, soft):
        """The price of every step between neighbouring candidate points, for one net, from prefix
        sums of the rasters along the candidate rows and columns. Steps are positive, and a step
        across a forbidden position is kept negated."""
        size_x, size_y = len(xs), len(ys)
        columns = np.array([self._lattice(x, self.area[1])[1] for x in xs])
        rows = np.array([self._lattice(self.area[0], y)[0] for y in ys])
        length_x = np.abs(np.diff(np.array(xs)))
        length_y = np.abs(np.diff(np.array(ys)))
        left, right = np.minimum(columns[:-1], columns[1:]), np.maximum(columns[:-1], columns[1:]) + 1
        low, high = np.minimum(rows[:-1], rows[1:]), np.maximum(rows[:-1], rows[1:]) + 1
        plus_x, minus_x, plus_y, minus_y = [], [], [], []
        for layer in self.layers:
            blocked = hard[layer]
            cost = soft[layer]
            across = self.cost["across"].get(layer)

            # along x on each candidate row
            line = np.cumsum(blocked[rows].astype(np.int32), axis=1)
            line = np.concatenate([np.zeros((size_y, 1), np.int32), line], axis=1)
            price = np.cumsum(cost[rows].astype(np.float64), axis=1)
            price = np.concatenate([np.zeros((size_y, 1)), price], axis=1)
            along_x = length_x * self.cost[layer] + (price[:, right] - price[:, left]) * self.grid
            if across and across[0] == "x":
                along_x = along_x + length_x * across[1]
            along_x = np.where(line[:, right] - line[:, left] != 0, -along_x, along_x).T

            # along y on each candidate column
            line = np.cumsum(blocked[:, columns].astype(np.int32), axis=0)
            line = np.concatenate([np.zeros((1, size_x), np.int32), line], axis=0)
            price = np.cumsum(cost[:, columns].astype(np.float64), axis=0)
            price = np.concatenate([np.zeros((1, size_x)), price], axis=0)
            along_y = length_y[:, None] * self.cost[layer] + (price[high, :] - price[low, :]) * self.grid
            if across and across[0] == "y":
                along_y = along_y + length_y[:, None] * across[1]
            along_y = np.where(line[high, :] - line[low, :] != 0, -along_y, along_y).T

            # one entry a point, in the order layer, x, y, and None where a step leaves the candidates
            plus_x += along_x.ravel().tolist() + [None] * size_y
            minus_x += [None] * size_y + along_x.ravel().tolist()
            table = np.concatenate([along_y, np.zeros((size_x, 1))], axis=1).ravel().tolist()
            table[size_y - 1::size_y] = [None] * size_x
            plus_y += table
            table = np.concatenate([np.zeros((size_x, 1)), along_y], axis=1).ravel().tolist()
            table[::size_y] = [None] * size_x
            minus_y += table

        # cut prices are float32, as the cost raster is
        cuts = {cut: (self.cost[cut] + soft[cut][np.ix_(rows, columns)]).T.ravel().tolist() for cut in self.cuts}
        return {"xs": xs, "ys": ys, "rows": rows, "columns": columns, "cuts": cuts,
                "steps": ((plus_x, size_y, 1), (minus_x, -size_y, 1), (plus_y, 1, 2), (minus_y, -1, 2))}

    def _search(self, sources, goals, graph, hard, own):
        xs, ys = graph["xs"], graph["ys"]
        size_x, size_y = len(xs), len(ys)
        plane = size_x * size_y
        index = {layer: k for k, layer in enumerate(self.layers)}

        def number(node):
            return (index[node[0]] * size_x + node[1]) * size_y + node[2]

        def point(number):
            layer, rest = divmod(number, plane)
            return (self.layers[layer], *divmod(rest, size_y))

        gx = [xs[n[1]] for n in goals]
        gy = [ys[n[2]] for n in goals]
        box = (min(gx), min(gy), max(gx), max(gy))
        to_x = [max(box[0] - x, 0, x - box[2]) for x in xs]
        to_y = [max(box[1] - y, 0, y - box[3]) for y in ys]
        guess = [a + b for a in to_x for b in to_y] * len(self.layers)

        goal = bytearray(plane * len(self.layers))
        for node in goals:
            if node not in sources:
                goal[number(node)] = 1

        # cuts from each point, in the order of self.cuts; the lists repeat for every layer
        changes = []
        for layer in self.layers:
            found = []
            for cut, pair in self.cuts.items():
                if layer in pair:
                    other = pair[1] if layer == pair[0] else pair[0]
                    free = (~hard[cut][np.ix_(graph["rows"], graph["columns"])]).T.ravel().tolist()
                    found.append((free * len(self.layers), graph["cuts"][cut] * len(self.layers),
                                  (index[other] - index[layer]) * plane))
            changes += [found] * plane

        inside = {}

        def through(node, delta):
            # a step over a forbidden position is allowed within one shape of the net
            low, along_y = min(node, node + delta), delta in (1, -1)
            if (low, along_y) not in inside:
                layer, i, j = point(low)
                ni, nj = (i, j + 1) if along_y else (i + 1, j)
                inside[low, along_y] = self._inside(own, layer, xs, ys, i, j, ni, nj)
            return inside[low, along_y]

        # a state is a point and its heading (none, x or y) in its lowest two bits
        moves = graph["steps"]
        bend = self.cost["bend"]
        states = 4 * plane * len(self.layers)
        best, limit, parent = [math.inf] * states, [math.inf] * states, [-1] * states
        queue = []
        count = 0
        for node in sorted(sources):  # sorted: set order follows the string hash seed
            state = number(node) << 2
            best[state] = _Start()
            limit[state] = best[state] - 1e-12
            heapq.heappush(queue, (_Estimate(guess[state >> 2]), best[state], count, state))
            count += 1
        pop, push = heapq.heappop, heapq.heappush

        def reach(following, total, state, estimate, count):
            # called only where total improves on the state's best, so the hot loop keeps its test inline
            best[following] = total
            limit[following] = total - 1e-12
            parent[following] = state
            count += 1
            key = total + estimate if type(total) is float else _Single(np.float32(total) + estimate)
            push(queue, (key, total, count, following))
            return count

        while queue:
            _, cost, _, state = pop(queue)
            if best[state] < cost - 1e-12:
                continue
            node, heading = state >> 2, state & 3
            if goal[node]:
                path = [point(node)]
                while parent[state] >= 0:
                    state = parent[state]
                    path.append(point(state >> 2))
                return list(reversed(path))
            plain = type(cost) is float
            for table, delta, name in moves:
                step = table[node]
                if step is None:
                    continue
                if step < 0:
                    if not through(node, delta):
                        continue
                    step = -step
                if heading and heading != name:
                    step += bend
                total = cost + step
                following = (node + delta) << 2 | name
                if total < limit[following]:
                    count = reach(following, total, state, guess[node + delta], count)
            for free, prices, offset in changes[node]:
                if free[node]:
                    total = cost + prices[node] if plain else cost + _Single(prices[node])
                    following = (node + offset) << 2
                    if total < limit[following]:
                        count = reach(following, total, state, guess[node + offset], count)
        return None

    def _inside(self, own, layer, xs, ys, i, j, ni, nj):
        """True when the wire between two points lies within one shape of the net, adding nothing."""
        h = self.half[layer]
        x1, x2 = sorted((xs[i], xs[ni]))
        y1, y2 = sorted((ys[j], ys[nj]))
        return any(kind == layer and box[0] <= x1 - h + 1e-6 and x2 + h <= box[2] + 1e-6
                   and box[1] <= y1 - h + 1e-6 and y2 + h <= box[3] + 1e-6 for kind, box in own)

    def _shapes(self, path, xs, ys, hard):
        """Boxes of a path: straight runs, and an mcon with its met1 pad at each change of layer."""
        made = []
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                x, y = xs[a[1]], ys[a[2]]
                j, i = self._lattice(x, y)
                cut = next(name for name, pair in self.cuts.items() if set(pair) == {a[0], b[0]})
                turn = bool(hard[cut + "_x"][j, i])
                size = self.size[cut]
                made.append((cut, (x - size, y - size, x + size, y + size)))
                for metal, (along, across) in self.pads[cut].items():
                    wide, narrow = (across, along) if turn else (along, across)
                    made.append((metal, (x - wide, y - narrow, x + wide, y + narrow)))
                if cut == "mcon":
                    h = self.half["li1"]
                    made.append(("li1", (x - h, y - h, x + h, y + h)))
        segment = [path[0]]
        for node in path[1:] + [None]:
            if node is not None and node[0] == segment[0][0] and \
                    (len(segment) < 2 or self._axis(segment[-2], segment[-1]) == self._axis(segment[-1], node)):
                segment.append(node)
                continue
            if len(segment) > 1:
                layer = segment[0][0]
                h = self.half[layer]
                first, last = segment[0], segment[-1]
                made.append((layer, (min(xs[first[1]], xs[last[1]]) - h, min(ys[first[2]], ys[last[2]]) - h,
                                     max(xs[first[1]], xs[last[1]]) + h, max(ys[first[2]], ys[last[2]]) + h)))
            segment = [segment[-1], node] if node is not None and node[0] == segment[-1][0] else [node]
        return [(layer, _rounded(box)) for layer, box in made]

    @staticmethod
    def _axis(a, b):
        return "x" if a[2] == b[2] else "y"
