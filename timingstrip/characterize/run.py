import argparse
import json
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from timingstrip import spice
from timingstrip.characterize import CharacterizeError, decks, model, sequential
from timingstrip.characterize.model import sense
from timingstrip.spice import SpiceError

PREFIX = "ts:"
PULSE_TRIES = 8
PULSE_LONGEST_NS = 2.5
PULSE_SHORTEST_NS = 0.05
# the longest processes start first
ORDER = {"pulse": 0, "setup": 0, "hold": 0, "width": 0, "arc": 1, "charge": 1, "leakage": 2}


@dataclass(frozen=True)
class Job:
    """One ngspice process: a cell's arc, leakage, pulse width or constraint at one corner. A
    constraint's pin is the clock, its output the state and its edge the data's. A sequential
    cell's job carries the trials that it runs, or the starts of its leakage."""
    cell: str
    kind: str
    corner: str
    pin: str = ""
    output: str = ""
    edge: str = ""
    trials: tuple = ()

    @property
    def name(self):
        return "_".join(p for p in (self.kind, self.pin, self.output, self.edge) if p)


def read(text, expected):
    """Results printed as 'ts: NAME I J VALUE', each expected one exactly once, nothing else."""
    trouble = [line.strip() for line in text.splitlines()
               if spice.TROUBLE.search(line) or spice.MEASURE_FAILED.match(line)]
    if trouble:
        raise CharacterizeError("ngspice reported: " + " | ".join(trouble[:6]))
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(PREFIX):
            continue
        words = line[len(PREFIX):].split()
        if len(words) != 4:
            raise CharacterizeError(f"output line {number} cannot be read: {line.strip()}")
        name, i, j, value = words
        try:
            key = (name, int(i), int(j))
            number_value = float(value)
        except ValueError:
            raise CharacterizeError(f"output line {number} cannot be read: {line.strip()}") from None
        if not math.isfinite(number_value):
            raise CharacterizeError(f"output line {number}: {name} is {value}")
        if key not in expected:
            raise CharacterizeError(f"output line {number}: {name} {i} {j} was not asked for")
        if key in found:
            raise CharacterizeError(f"output line {number}: {name} {i} {j} printed twice")
        found[key] = number_value
    missing = sorted(set(expected) - set(found))
    if missing:
        shown = ", ".join(f"{n} {i} {j}" for n, i, j in missing[:6])
        raise CharacterizeError(f"{len(missing)} results missing from the output: {shown}")
    return found


def signoff_variables(**kinds):
    """signoff's variables by name, each turned by its type (SIGNOFF_ left off the names)."""
    try:
        return tuple(kind(os.environ[f"SIGNOFF_{name.upper()}"]) for name, kind in kinds.items())
    except (KeyError, ValueError) as error:
        raise CharacterizeError(f"run by signoff only, with its SIGNOFF_ variables set ({error})") from None


def signoff_environment():
    """(corner, vdd, header, netlist, folder) that signoff gives a command bench."""
    return signoff_variables(corner=str, vdd=float, header=str, netlist=str, dir=Path)


def built_liberty(pattern, corner):
    """Text of the Liberty built for a corner, which must exist."""
    path = Path(pattern.format(corner=corner))
    if not path.is_file():
        raise CharacterizeError(f"{path}: Liberty missing")
    return path.read_text()


def command_bench(prog, argv=None):
    """What a command bench that signoff runs for one cell starts from: its arguments, the cell's
    model, signoff's (corner, vdd, header, netlist, folder) and the text of the built Liberty."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("cell")
    parser.add_argument("--lib", default="build/lib/timingstrip__{corner}.lib")
    args = parser.parse_args(argv)
    environment = signoff_environment()
    corner, _, _, netlist, _ = environment
    found = model.from_module(args.cell, model.ports(netlist, args.cell), 0.0)
    return args, found, environment, built_liberty(args.lib, corner)


def as_command(main, name):
    """Run a command bench's main, turning an error of the characteriser into exit status 1."""
    try:
        main()
    except CharacterizeError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def launch_in_signoff(title, body, header, netlist, folder):
    """ngspice's output of a deck on signoff's header and extracted netlist, in a folder of its own."""
    text = f"{title}\n.include {header}\n.include {netlist}\n{body}"
    try:
        return spice.launch(text, folder)
    except SpiceError as error:
        raise CharacterizeError(str(error)) from None


def stated_width(full_ns, null_ns):
    """min_pulse_width: the shortest full pulse or the nulling time, whichever is longer, rounded
    up to 10 ps with at least 5 ps to spare, so that a pulse of that width is nulled in time."""
    if full_ns <= 0 or null_ns < 0:
        raise CharacterizeError(f"pulse width {full_ns} ns or nulling time {null_ns} ns out of range")
    return math.ceil((max(full_ns, null_ns) + 0.005) * 100 - 1e-9) / 100


def grid(names, rows, columns):
    return {(n, i, j) for n in names for i in range(rows) for j in range(columns)}


def table(found, name, rows, columns, scale=1.0):
    return [[found[(name, i, j)] * scale for j in range(columns)] for i in range(rows)]


def jobs(models, corners):
    """Every process of a characterisation: one per cell, arc or constraint, and corner."""
    found = []
    for model in models:
        if model.physical:
            continue
        if model.sequential:
            found += sequential.jobs(model, corners, partial(Job, model.name))
            continue
        for corner in corners:
            found.append(Job(model.name, "leakage", corner))
            if model.load:
                found += [Job(model.name, "charge", corner, pin) for pin in model.inputs]
            for output in model.outputs:
                for pin in model.inputs:
                    found.append(Job(model.name, "arc", corner, pin, output))
            for pin in model.pulse:
                for edge in ("high", "low"):
                    found.append(Job(model.name, "pulse", corner, pin, model.outputs[0], edge))
    return found


def execute(job, model, corner, folder, netlist, ceiling_ps=decks.CEILING_PS):
    """Run one job's process and return its figures in Liberty's units (ns, pF, pJ, nW); ceiling_ps
    is the step ceiling of an arc or a charge."""
    slews, loads = model.slews, model.loads
    vdd = corner.vdd
    if model.sequential:
        return sequential.execute(job, model, corner, folder, netlist, read,
                                  lambda deck: spice.execute(deck, corner, folder, [netlist]))
    if job.kind == "arc":
        arc_sense = sense(model.functions[job.output], job.pin, model.inputs)
        deck, windows = decks.arc(model, job.pin, job.output, arc_sense, slews, loads, vdd, ceiling_ps)
        found = read(spice.execute(deck, corner, folder, [netlist]), grid(decks.ARC_RESULTS, len(slews), len(loads)))
        return arc_figures(found, arc_sense, slews, loads, vdd, windows)
    if job.kind == "charge":
        deck, windows = decks.charge(model, job.pin, slews, vdd, ceiling_ps)
        found = read(spice.execute(deck, corner, folder, [netlist]), grid(("q1", "q2"), len(slews), 1))
        return charge_figures(found, slews, vdd, windows)
    if job.kind == "leakage":
        deck = decks.leakage(model, vdd)
        states = 2 ** len(model.inputs)
        found = read(spice.execute(deck, corner, folder, [netlist]), grid(["leak"], states, 1))
        return {"leakage_nw": [found[("leak", s, 0)] * 1e9 for s in range(states)], "inputs": list(model.inputs)}
    if job.kind == "pulse":
        arc_sense = sense(model.functions[job.output], job.pin, model.inputs)
        pulse_slews = model.pulse_slews
        nulled = model.nulled.get(job.edge)
        deck = decks.pulse(model, job.pin, job.output, arc_sense, job.edge, pulse_slews, loads, vdd,
                           PULSE_SHORTEST_NS, PULSE_LONGEST_NS, PULSE_TRIES, nulled)
        names = [f"bracket_{job.edge}", f"width_{job.edge}"] + ([f"null_{job.edge}"] if nulled else [])
        found = read(spice.execute(deck, corner, folder, [netlist]), grid(names, len(pulse_slews), 1))
        for i, slew in enumerate(pulse_slews):
            if found[(f"bracket_{job.edge}", i, 0)] != 1:
                raise CharacterizeError(f"{model.name} {job.pin}: the {job.edge} pulse search at slew "
                                        f"{slew} ns was not bracketed")
        full = [found[(f"width_{job.edge}", i, 0)] * 1e9 for i in range(len(pulse_slews))]
        null = [found[(f"null_{job.edge}", i, 0)] * 1e9 if nulled else 0.0 for i in range(len(pulse_slews))]
        return {"slews_ns": list(pulse_slews), "full_ns": full, "null_ns": null,
                "width_ns": [stated_width(f, n) for f, n in zip(full, null)]}
    raise CharacterizeError(f"unknown job kind {job.kind}")


def charge_figures(found, slews, vdd, windows):
    """Charge into an input over its swing, per edge and slew, in pF."""
    figures = {"input_rise_pf": [[-found[("q1", i, 0)] / vdd * 1e12] for i in range(len(slews))],
               "input_fall_pf": [[found[("q2", i, 0)] / vdd * 1e12] for i in range(len(slews))],
               "window_ns": windows}
    for edge in ("input_rise_pf", "input_fall_pf"):
        for (value,), slew in zip(figures[edge], slews):
            if value <= 0:
                raise CharacterizeError(f"{edge[6:10]} charge {value:.4g} pF at slew {slew} ns is not positive")
    return figures


def arc_figures(found, arc_sense, slews, loads, vdd, windows):
    rows, columns = len(slews), len(loads)
    positive = arc_sense == "positive_unate"
    edges = {1: "rise" if positive else "fall"}
    edges[2] = "fall" if positive else "rise"

    # every edge must start and end on its rails
    for i in range(rows):
        for j in range(columns):
            for edge, out_edge in edges.items():
                for name, rail in ((f"u{edge}", out_edge != "rise"), (f"y{edge}", out_edge == "rise")):
                    level = found[(name, i, j)]
                    if abs(level - (vdd if rail else 0.0)) > decks.SETTLED * vdd:
                        raise CharacterizeError(
                            f"output at {level:.3f} V, not at its rail, at the {'start' if name[0] == 'u' else 'end'} "
                            f"of the {out_edge} window of {windows[i][j]} ns at slew {slews[i]} ns and load {loads[j]} pF")

    figures = {}
    for edge, out_edge in edges.items():
        figures[f"cell_{out_edge}"] = table(found, f"d{edge}", rows, columns, 1e9)
        figures[f"{out_edge}_transition"] = table(found, f"s{edge}", rows, columns, 1e9)

        # supply energy in pJ, less what the supply put into the load on a rising output; at the
        # largest loads Y may still be short of VDD when its window closes, so the load's share is
        # taken from the swing it made, not from C VDD^2
        figures[f"supply_{out_edge}_pj"] = [
            [-found[(f"e{edge}", i, j)] * vdd * 1e12
             - (loads[j] * vdd * (found[(f"y{edge}", i, j)] - found[(f"u{edge}", i, j)]) if out_edge == "rise" else 0.0)
             for j in range(columns)] for i in range(rows)]

    # charge into the input over its swing, per input edge, in pF
    figures["input_rise_pf"] = [[-found[("q1", i, j)] / vdd * 1e12 for j in range(columns)] for i in range(rows)]
    figures["input_fall_pf"] = [[found[("q2", i, j)] / vdd * 1e12 for j in range(columns)] for i in range(rows)]
    figures["window_ns"] = windows
    return figures


def characterize(models, corners, out, extracted, workers=None):
    """Run every job, one run folder each, and return the results by corner, cell and job."""
    out = Path(out)
    work = sorted(jobs(models, corners), key=lambda job: ORDER[job.kind])
    by_name = {m.name: m for m in models}
    workers = workers or len(os.sched_getaffinity(0))

    def one(job):
        folder = out / job.corner / job.cell / job.name
        if folder.exists():
            shutil.rmtree(folder)
        corner = spice.corner(job.corner)
        netlist = Path(extracted) / f"{job.cell}.spice"
        started = time.time()
        try:
            figures = execute(job, by_name[job.cell], corner, folder, netlist)
            print(f"{job.cell} {job.name} at {job.corner}: {time.time() - started:.0f} s", flush=True)
            return job, figures
        except (SpiceError, CharacterizeError) as error:
            raise CharacterizeError(f"{job.cell} {job.name} at {job.corner}: {error}") from None

    results = {}
    started = time.time()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for job, figures in pool.map(one, work):
            results.setdefault(job.corner, {}).setdefault(job.cell, {})[job.name] = figures
    for corner in corners:
        (out / corner).mkdir(parents=True, exist_ok=True)
        (out / corner / "results.json").write_text(json.dumps(results.get(corner, {}), indent=1) + "\n")
    print(f"characterisation: {len(work)} ngspice processes, {time.time() - started:.0f} s", flush=True)
    return results
