import numpy as np

from timingstrip.route import Router, _Estimate, _Single, _Start


def test_float32_costs_add_as_numpy_does():
    a, b = np.float32(0.5), np.float32(0.1)
    total = _Single(a) + _Single(b)
    assert type(total) is _Single and total == float(a + b) != float(a) + float(b)
    total = _Single(a) + 0.3
    assert type(total) is float and total == a + np.float64(0.3)
    assert _Single(a) - 1e-12 == float(a - 1e-12) != float(a) - 1e-12
    assert type(_Start() + _Single(a)) is _Single and _Start() + _Single(a) == a
    assert type(_Start() + 0.3) is float and _Start() + 0.3 == 0.3


def test_source_keys_compare_with_float32_keys_in_float32():
    single = float(np.float32(0.1))
    for mine, numpy in (((_Single(single), 0.5, 2), (np.float32(0.1), np.float32(0.5), 2)),
                        ((single, 0.5, 2), (np.float64(single), np.float64(0.5), 2))):
        source, reference = (_Estimate(0.1), _Start(), 1), (0.1, 0.0, 1)
        assert (mine < source) == (numpy < reference)
        assert (source < mine) == (reference < numpy)
        assert (mine == source) == (numpy == reference)
    assert _Estimate(0.1) < single and single > _Estimate(0.1)
    assert _Estimate(0.1) == _Single(single) and not _Estimate(0.1) < _Single(single)
    assert _Estimate(0.2) > _Single(single) and _Single(single) < _Estimate(0.2)


def test_step_prices_are_sums_over_the_whole_raster(table):
    router = Router(table, 0, 0, 5, 2.72)
    router.add("li1", (1.5, 0.0, 1.67, 2.6), "y")
    router.routes = {"y": [("met1", (2.0, 1.0, 3.0, 1.14))]}
    router.history["li1"][100:200, 300:700] = 0.25
    hard, soft = router._hard("x"), router._soft("x", 1.0)
    xs, ys = router._candidates("x", [[("li1", (0.5, 0.3, 0.67, 1.0))]])
    steps = router._graph(xs, ys, hard, soft)["steps"]
    blocked = {True: 0, False: 0}
    for k, layer in enumerate(router.layers):
        across = router.cost["across"].get(layer)
        for axis, (table_, _, _) in ((1, steps[0]), (0, steps[2])):
            line = np.cumsum(hard[layer].astype(np.int32), axis=axis)
            price = np.cumsum(soft[layer].astype(np.float64), axis=axis)
            for i in range(len(xs) - (axis == 1)):
                for j in range(len(ys) - (axis == 0)):
                    (y, x), (ny, nx) = router._lattice(xs[i], ys[j]), router._lattice(
                        xs[i + (axis == 1)], ys[j + (axis == 0)])
                    length = xs[i + 1] - xs[i] if axis == 1 else ys[j + 1] - ys[j]
                    before = (y, x - 1) if axis == 1 else (y - 1, x)
                    if min(before) < 0:
                        count, total = line[ny, nx], price[ny, nx]
                    else:
                        count, total = line[ny, nx] - line[before], price[ny, nx] - price[before]
                    step = length * router.cost[layer] + total * router.grid
                    if across and across[0] == ("x" if axis == 1 else "y"):
                        step += length * across[1]
                    found = table_[(k * len(xs) + i) * len(ys) + j]
                    assert abs(found) == step and (found < 0) == bool(count)
                    blocked[bool(count)] += 1
    assert blocked[True] and blocked[False]
