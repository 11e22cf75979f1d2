import itertools

from timingstrip.characterize import CharacterizeError
from timingstrip.characterize import sequential
from timingstrip.characterize.model import sense

# leakage in nW times a window in ns, in pJ
LEAK_PJ = 1e-6


def largest(table):
    values = [value for row in table for value in row]
    if not values:
        raise CharacterizeError("an empty table has no largest entry")
    return max(values)


def when(inputs, vector):
    return "&".join(p if level else f"!{p}" for p, level in zip(inputs, vector))


def _leakage(model, found):
    if "leakage" not in found:
        raise CharacterizeError(f"{model.name}: no leakage results")
    values = found["leakage"]["leakage_nw"]
    vectors = list(itertools.product((0, 1), repeat=len(model.inputs)))
    if len(values) != len(vectors):
        raise CharacterizeError(f"{model.name}: {len(values)} leakage states for {len(vectors)} input vectors")
    return {vector: value for vector, value in zip(vectors, values)}


def capacitance(figures, slews):
    """An input's capacitance entries: the largest charge over the table's points, which a driver
    must deliver."""
    rise = largest(figures["input_rise_pf"])
    fall = largest(figures["input_fall_pf"])
    return {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall,
            "max_transition": max(slews)}


def arc(model, pin, output, figures, leakage):
    arc_sense = sense(model.functions[output], pin, model.inputs)
    arc = {"related": pin, "sense": arc_sense, "slews": list(model.slews), "loads": list(model.loads)}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        arc[kind] = figures[kind]

    # internal energy: the supplies' energy in the edge's window, less the leakage of the state it ends in
    for edge in ("rise", "fall"):
        input_high = (edge == "rise") == (arc_sense == "positive_unate")
        leak = leakage[tuple(1 if p == pin and input_high else 0 for p in model.inputs)]
        arc[f"{edge}_power"] = [
            [energy - leak * figures["window_ns"][i][j] * LEAK_PJ
             for j, energy in enumerate(row)] for i, row in enumerate(figures[f"supply_{edge}_pj"])]
    return arc


def assemble(models, results, corner):
    """One corner's library from the characterisation results, in the writer's form."""
    cells = []
    found_corner = results.get(corner.name)
    if found_corner is None:
        raise CharacterizeError(f"no results at {corner.name}")
    for model in models:
        cell = {"name": model.name, "area": model.area, "physical": model.physical,
                "supplies": list(model.supplies), "inputs": {}, "outputs": {}, "leakage": []}
        cells.append(cell)
        if model.physical:
            continue
        found = found_corner.get(model.name)
        if not found:
            raise CharacterizeError(f"{model.name}: no results at {corner.name}")
        if model.sequential:
            cell.update(sequential.cell_views(model, found, corner.name))
            continue
        leakage = _leakage(model, found)
        cell["leakage"] = [(when(model.inputs, v), value) for v, value in leakage.items()]

        for pin in model.inputs:
            if model.load:
                figures = found.get(f"charge_{pin}")
                if figures is None:
                    raise CharacterizeError(f"{model.name}: no charge into {pin} at {corner.name}")
                cell["inputs"][pin] = capacitance(figures, model.slews)
                continue
            figures = found.get(f"arc_{pin}_{model.outputs[0]}")
            if figures is None:
                raise CharacterizeError(f"{model.name}: no arc from {pin} at {corner.name}")
            entry = capacitance(figures, model.slews)
            if pin in model.pulse:
                entry["pulse"] = {}
                for edge in ("high", "low"):
                    pulse = found.get(f"pulse_{pin}_{model.outputs[0]}_{edge}")
                    if pulse is None:
                        raise CharacterizeError(f"{model.name}: no {edge} pulse width on {pin} at {corner.name}")
                    entry["pulse"]["slews"] = pulse["slews_ns"]
                    entry["pulse"][edge] = pulse["width_ns"]
            cell["inputs"][pin] = entry

        for output in model.outputs:
            arcs = []
            for pin in model.inputs:
                figures = found.get(f"arc_{pin}_{output}")
                if figures is None:
                    raise CharacterizeError(f"{model.name}: no arc from {pin} to {output} at {corner.name}")
                arcs.append(arc(model, pin, output, figures, leakage))
            cell["outputs"][output] = {"function": model.functions[output], "max_capacitance": max(model.loads),
                                       "arcs": arcs}
    return {"name": f"timingstrip__{corner.name}",
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
            "cells": cells}
