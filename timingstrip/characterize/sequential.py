import itertools
from dataclasses import dataclass

from timingstrip.characterize import CharacterizeError
from timingstrip.characterize.decks import CEILING_PS, FINE_CEILING_PS, OPTIONS, nodes, ramp_ns, tran
from timingstrip.characterize.model import evaluate, parse

# time for the operating point's state to settle before the first edge, and before leakage is read
LEAD_NS = 0.3
LEAKAGE_NS = 2
# a constraint or pulse width is searched between these offsets, in ns
OFFSET_LEAST_NS = -1.0
OFFSET_MOST_NS = 1.0
PULSE_LEAST_NS = 0.05
PULSE_MOST_NS = 2.0
SEARCH_TRIES = 8
# a trial works when its output moves as the reference trial's did, at most 1 % later, and never
# comes back across VDD/2, or, where it must hold, stays within 10 % of VDD of its level
PUSH_OUT = 0.01
HOLD_SWING = 0.1
# output checked from this long after its crossing, for a return across VDD/2
RETURN_NS = 0.05
# a search run that meets or misses a criterion by less than this is run again with the fine
# ceiling, against a reference run with it too, so that each bisection step goes the way it goes
# at 5 ps. Within 5 ps of the push-out limit, the 20 ps ceiling moved the clock searches' margins
# by 0.31 ps at most at tt, ss and ss at -40 C, and flipped four steps whose margins were under 0.04 ps
NEAR_PS = 1.0
NEAR_V = 0.01


@dataclass(frozen=True)
class Start:
    """A settled state of a sequential cell: every input's level and every state's value."""
    inputs: tuple
    states: tuple

    def levels(self):
        return dict(self.inputs), dict(self.states)

    def describe(self):
        return " ".join(f"{p}={v}" for p, v in self.inputs + self.states)


@dataclass(frozen=True)
class Trial:
    """Edges after a start, at offsets from the measured edge: events hold (pin, offset), where the
    offset is 0, "x" or "-x" and x is the searched time. The output must move with edge out_edge,
    timed from event number timed (its 50 % crossing), or hold its level when out_edge is ""."""
    start: Start
    events: tuple
    output: str
    out_edge: str
    timed: int = 0


# behaviour of the Liberty view

def apply(model, inputs, states, pin, level):
    """Inputs and states after one input takes a level."""
    after = {**inputs, pin: level}
    new = dict(states)
    for state, (kind, clock, data) in model.states.items():
        if kind == "ff" and pin == clock and level and not inputs[pin]:
            new[state] = after[data]
        elif kind == "latch" and after[clock]:
            new[state] = after[data]
    return after, new


def outputs(model, inputs, states):
    values = {**inputs, **states}
    return {name: int(evaluate(parse(function), values)) for name, function in model.functions.items()}


def settled(model, inputs, states):
    """Every open latch already holds its data."""
    return all(states[state] == inputs[data] for state, (kind, clock, data) in model.states.items()
               if kind == "latch" and inputs[clock])


def starts(model):
    """Every settled start, in a fixed order."""
    found = []
    for levels in itertools.product((0, 1), repeat=len(model.inputs)):
        for values in itertools.product((0, 1), repeat=len(model.states)):
            inputs, states = dict(zip(model.inputs, levels)), dict(zip(model.states, values))
            if settled(model, inputs, states):
                found.append(Start(tuple(inputs.items()), tuple(states.items())))
    return found


def clocks(model):
    return {clock for _, clock, _ in model.states.values()}


def run_events(model, start, events):
    """Outputs at the start and after each event in order."""
    inputs, states = start.levels()
    trace = [outputs(model, inputs, states)]
    for pin, _ in events:
        inputs, states = apply(model, inputs, states, pin, 1 - inputs[pin])
        trace.append(outputs(model, inputs, states))
    return trace


def edge(before, after):
    return "rise" if after > before else "fall"


# trials

def arc_trials(model, pin, output):
    """One trial for each start from which one edge of pin moves output; a clock's only rises."""
    found = []
    for start in starts(model):
        inputs, _ = start.levels()
        if pin in clocks(model) and inputs[pin]:
            continue
        trace = run_events(model, start, ((pin, 0),))
        if trace[0][output] != trace[1][output]:
            found.append(Trial(start, ((pin, 0),), output, edge(trace[0][output], trace[1][output])))
    return found


def arc_kind(model, pin, trials):
    """Liberty's timing_type and timing_sense of an arc from its trials."""
    if not trials:
        raise CharacterizeError(f"{model.name}: no edge of {pin} moves the output")
    if pin in clocks(model):
        return "rising_edge", None
    same = {(dict(t.start.inputs)[pin] == 0) == (t.out_edge == "rise") for t in trials}
    return "combinational", {frozenset({True}): "positive_unate", frozenset({False}): "negative_unate"}.get(
        frozenset(same), "non_unate")


def arcs(model):
    """Every arc with its trials, as {(pin, output): trials}."""
    return {(pin, output): trials for pin in model.inputs for output in model.outputs
            if (trials := arc_trials(model, pin, output))}


def arcs_by_pin(model):
    """The trials of every arc from each input, as {pin: trials}, those of one start together.
    An edge from a start moves every output that it moves in the same run, so one process runs
    each start once and measures all of them."""
    found = {}
    for (pin, _), trials in arcs(model).items():
        found.setdefault(pin, []).extend(trials)
    order = {start: number for number, start in enumerate(starts(model))}
    return {pin: tuple(sorted(trials, key=lambda trial: order[trial.start])) for pin, trials in found.items()}


def by_start(trials):
    """Trials by number, grouped by start in the order of their first trial, as [(start, [(number, trial)])]."""
    found = {}
    for number, trial in enumerate(trials):
        found.setdefault(trial.start, []).append((number, trial))
    return list(found.items())


def _watched(model, state):
    """Outputs that are the state, or else those whose function names it."""
    own = [o for o, f in model.functions.items() if f.strip() == state]
    return own or [o for o, f in model.functions.items() if state in f.replace("(", " ").replace(")", " ").split()]


def _side_starts(model, state, wanted):
    """Starts that meet wanted, one for each level of the other clocks: another state holds its
    data level where its latch is open, else 0."""
    found = []
    for start in starts(model):
        inputs, states = start.levels()
        if not wanted(inputs, states):
            continue
        others = [s for s in model.states if s != state]
        if any(states[s] != (inputs[model.states[s][2]] if _open(model, s, inputs) else 0) for s in others):
            continue
        found.append(start)
    return found


def _open(model, state, inputs):
    kind, clock, _ = model.states[state]
    return kind == "latch" and bool(inputs[clock])


def constraint_trials(model, kind, state, data_edge):
    """Trials of a setup or hold of data on the clock of one state element, for the data edge
    given, at each level of the other clocks. A flip-flop's constraint shows on an output that
    moves at the clock edge, a latch's setup on one that follows the data and its hold on one
    that must hold."""
    element, clock, data = model.states[state]
    capture = 0 if element == "ff" else 1
    found = []
    for output in _watched(model, state):
        for start in _side_starts(model, state, lambda inputs, states: (
                inputs[clock] == capture and inputs[data] == (0 if data_edge == "rise" else 1))):
            if kind == "setup":
                events, other = ((data, "-x"), (clock, 0)), ((clock, 0), (data, "x"))
            else:
                events, other = ((clock, 0), (data, "x")), ((data, "-x"), (clock, 0))
            trace = run_events(model, start, events)
            if trace[-1][output] == run_events(model, start, other)[-1][output]:
                continue
            moved = [k for k in (1, 2) if trace[k][output] != trace[k - 1][output]]
            if not moved and element == "latch":
                found.append(Trial(start, events, output, ""))
            elif len(moved) == 1:
                found.append(Trial(start, events, output, edge(trace[0][output], trace[-1][output]), moved[0] - 1))
    if not found:
        raise CharacterizeError(f"{model.name}: no start shows the {kind} of {data} on {clock}")
    return found


def pulse_trials(model, pin, level):
    """Trials of a high (level 1) or low pulse on the clock of a state element: the pulse must
    move an output of that element, which stays put without it."""
    found = []
    for state, (_, clock, _) in model.states.items():
        if clock != pin:
            continue
        for output in _watched(model, state):
            for start in _side_starts(model, state, lambda inputs, states: inputs[pin] != level):
                events = ((pin, 0), (pin, "x"))
                trace = run_events(model, start, events)
                if trace[-1][output] == trace[0][output]:
                    continue
                moved = [k for k in (1, 2) if trace[k][output] != trace[k - 1][output]]
                found.append(Trial(start, events, output, edge(trace[0][output], trace[-1][output]), moved[0] - 1))
    return found


def pulses(model):
    """The clock pulses that move an output, as {(pin, "high" or "low"): trials}."""
    found = {}
    for pin in sorted(clocks(model)):
        for level, name in ((1, "high"), (0, "low")):
            trials = pulse_trials(model, pin, level)
            if trials:
                found[(pin, name)] = trials
    return found


# decks

def _pwl(pin, events):
    """PWL of one input: its start level as a parameter, then its edges of the trial, each
    centred on its time."""
    name = pin.lower()
    level = f"l_{name}"
    if not any(event_pin == pin for event_pin, _ in events):
        return f"v{name} {name} 0 {{{level}*vdd}}"
    points = [f"0 {{{level}*vdd}}"]
    for event_pin, offset in events:
        if event_pin != pin:
            continue
        at = {0: "tm", "x": "tm+x", "-x": "tm-x"}[offset]
        after = f"(1-{level})"
        points.append(f"{{{at}-tr/2}} {{{level}*vdd}}")
        points.append(f"{{{at}+tr/2}} {{{after}*vdd}}")
        level = after
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def _circuit(model, title, events, load_pf, vdd):
    lines = [title, ".param tr=0.1n", ".param x=0", ".param tm=1n", f".param cload={load_pf:.6g}p"]
    lines += [f".param l_{pin.lower()}=0" for pin in model.inputs]
    lines += [f".param n_{node}=0" for node in model.state_nodes]
    lines += [_pwl(pin, events) for pin in model.inputs]
    lines += [f"xdut {nodes(model)} {model.name}"]
    lines += [f"c{o.lower()} {o.lower()} 0 {{cload}}" for o in model.outputs]
    # the stored state is given to the operating point through the nodes that hold it
    lines += [".ic " + " ".join(f"v(xdut.{node})={{n_{node}*vdd}}" for node in model.state_nodes)]
    return lines + ["vpwr vpwr 0 {vdd}", OPTIONS.format(abstol=vdd * 1e-9)]


def start_values(model, start):
    """Each input's level and each state node's value at a start."""
    inputs, states = start.levels()
    values = {**inputs, **states}
    found = {f"l_{pin.lower()}": inputs[pin] for pin in model.inputs}
    found.update({f"n_{node}": int(evaluate(parse(expression), values)) for node, expression in model.state_nodes.items()})
    return found


def _levels(model, start):
    """alterparam lines that set a start."""
    return [f"alterparam {name} = {value}" for name, value in start_values(model, start).items()]


def arc(model, pin, trials, slews_ns, loads_pf, vdd, settle_ns, ceiling_ps=CEILING_PS):
    """One process for the arcs from an input of a sequential cell: every start of the trials at
    every (slew, load) point, each run once from its operating point and measured on every output
    that the edge moves.

    Results, indexed by slew and load: d (delay), s (slew), u and y (output at the edge and at the
    window's end), each named with the trial's number, and e (supply charge over the window) and c
    (input charge), each named with the start's number. Also returns each point's window in ns."""
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines = _circuit(model, f"char {model.name} arcs from {pin}", ((pin, 0),), loads_pf[0], vdd)
    lines.append(".control")
    net_in = pin.lower()
    windows = [[round(ramp_ns(slew) + settle_ns + 4 * load, 3) for load in loads_pf] for slew in slews_ns]
    for number, (start, measured) in enumerate(by_start(trials)):
        in_edge = "rise" if dict(start.inputs)[pin] == 0 else "fall"
        moves = ", ".join(f"{trial.output} {trial.out_edge}s" for _, trial in measured)
        lines += ["", f"* start {number}: {start.describe()}, {pin} {in_edge}s, {moves}"]
        lines += _levels(model, start)
        for i, slew in enumerate(slews_ns):
            ramp = ramp_ns(slew)
            tm = LEAD_NS + ramp
            begin = tm - ramp / 2
            lines += [f"alterparam tr = {ramp:.6g}n", f"alterparam tm = {tm:.6g}n"]
            for j, load in enumerate(loads_pf):
                stop = tm + windows[i][j]
                lines += [f"alterparam cload = {load:.6g}p", "reset", tran(f"{stop:.6g}n", ceiling_ps)]
                for t, trial in measured:
                    net_out, k = trial.output.lower(), f"{t}_{i}_{j}"
                    lines += [
                        f"meas tran d{k} trig v({net_in}) val={half:g} {in_edge}=1 td={begin:.6g}n "
                        f"targ v({net_out}) val={half:g} {trial.out_edge}=1 td={begin:.6g}n",
                        _slew(f"s{k}", net_out, trial.out_edge, low, high, begin),
                        f"meas tran u{k} find v({net_out}) at={begin:.6g}n",
                        f"meas tran y{k} find v({net_out}) at={stop - 0.001:.6g}n",
                    ]
                    lines += [f"echo ts: {name}{t} {i} {j} $&{name}{k}" for name in TRIAL_RESULTS]
                k = f"{number}_{i}_{j}"
                lines += [f"meas tran e{k} integ i(vpwr) from={begin:.6g}n to={stop:.6g}n",
                          f"meas tran c{k} integ i(v{net_in}) from={begin:.6g}n to={stop:.6g}n"]
                lines += [f"echo ts: {name}{number} {i} {j} $&{name}{k}" for name in START_RESULTS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", windows


TRIAL_RESULTS = "dsuy"
START_RESULTS = "ec"


def arc_results(trials, rows, columns):
    """Every result that the arc process of these trials prints, as read expects them."""
    names = [f"{name}{t}" for name in TRIAL_RESULTS for t in range(len(trials))]
    names += [f"{name}{k}" for name in START_RESULTS for k in range(len(by_start(trials)))]
    return {(name, i, j) for name in names for i in range(rows) for j in range(columns)}


def _slew(name, net, edge, low, high, after):
    start, end = (low, high) if edge == "rise" else (high, low)
    return (f"meas tran {name} trig v({net}) val={start:g} {edge}=1 td={after:.6g}n "
            f"targ v({net}) val={end:g} {edge}=1 td={after:.6g}n")


def search(model, title, trials, slews_ns, load_pf, vdd, settle_ns, least_ns, most_ns, tries=SEARCH_TRIES,
           pulse=False):
    """One process for a constraint or a pulse width: at each slew, for each trial, the least x at
    which the trial works, by bisection between least_ns (must fail) and most_ns (must work, and
    gives the reference delay), in 2**tries steps (see _bisection). A pulse is at least 1.05 ramps
    wide. Results, each named with the trial's number and indexed by slew: w (the least working x,
    or an upper end of it that no trial before it exceeds), b (1 where bracketed) and r (the
    reference delay)."""
    events = trials[0].events
    if any(t.events != events for t in trials):
        raise CharacterizeError(f"{model.name}: the trials of one search differ in their edges")
    half = vdd / 2
    lines = _circuit(model, title, events, load_pf, vdd)
    lines += [".control", "* loop state lives in the const plot, where a later let finds and updates it",
              "setplot const"]
    lines += [f"let {name} = 0" for name in ("x", "k", "lo", "hi", "ref", "works", "bracket", "count", "moved",
                                              "near", "refined", "again", "at_ref", "final", "fine", "swing")]
    lines += [f"let top_{i} = 0" for i in range(len(slews_ns))]
    for number, trial in enumerate(trials):
        timed_offset = events[trial.timed][1]
        lines += ["", f"* trial {number}: {trial.start.describe()}, {trial.output} "
                      f"{trial.out_edge + 's' if trial.out_edge else 'holds'}"]
        lines += _levels(model, trial.start)
        for i, slew in enumerate(slews_ns):
            ramp = ramp_ns(slew)
            least = max(least_ns, 1.05 * ramp) if pulse else least_ns
            tm = LEAD_NS + ramp + (0 if pulse else most_ns)
            begin = tm - ramp - (0 if pulse else most_ns)
            stop = tm + most_ns + ramp + settle_ns
            lines += ["", f"* slew {slew} ns", f"alterparam tr = {ramp:.6g}n", f"alterparam tm = {tm:.6g}n"]
            lines += _bisection(number, i, least, most_ns, tries, f"{stop:.6g}n",
                                _works(trial, timed_offset, half, vdd, tm, begin, stop))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _bisection(number, row, least_ns, most_ns, tries, stop, works):
    """Control lines of trial number's search at slew row, a bisection by index k on the grid
    x = least_ns + k (most_ns - least_ns) / 2**tries, with runs to stop (ngspice's text of a time).
    The first run, at most_ns, gives the reference delay and must work, and the second, at
    least_ns, must fail. A bisection only ever lowers its upper end, and only the largest result
    over the trials counts, so a later trial stops once its upper end is no higher than top_ROW,
    the largest result of the trials before it. A run that comes near a criterion is run again
    with the fine ceiling, after one such run of the reference at this slew. works are the control
    lines that set works, moved and near after a run."""
    size = 2 ** tries
    low, step = least_ns * 1e-9, (most_ns - least_ns) / size * 1e-9
    refine = tran(stop, FINE_CEILING_PS)
    lines = ["let lo = 0", f"let hi = {size}", "let count = 0", "let bracket = 0", "let refined = 0",
             f"while (count lt 2) or ((hi - lo gt 1) and (hi gt top_{row}))",
             "  if count eq 0", "    let k = hi", "  else", "    if count eq 1", "      let k = lo", "    else",
             "      let k = floor((lo + hi) / 2)", "    end", "  end",
             f"  let x = {low!r} + k * {step!r}", "  alterparam x = $&x", "  reset", f"  {tran(stop)}"]
    lines += works
    lines += ["  if near", "    if (count gt 0) and (refined eq 0)", "      let again = x",
              f"      let x = {most_ns * 1e-9!r}", "      alterparam x = $&x", "      reset", f"      {refine}"]
    lines += ["    " + line for line in works]
    lines += ["      let bracket = bracket and works", "      let ref = moved", "      let x = again",
              "      alterparam x = $&x", "      reset", "    end", f"    {refine}"]
    lines += ["  " + line for line in works]
    lines += ["    let refined = 1", "  end",
              "  if count eq 0", "    let bracket = works", "    let ref = moved", "  else",
              "    if count eq 1", "      let bracket = bracket and not works", "    else",
              "      if works", "        let hi = k", "      else", "        let lo = k", "      end",
              "    end", "  end", "  let count = count + 1", "end",
              f"if hi gt top_{row}", f"  let top_{row} = hi", "end",
              f"let w{number}_{row} = {low!r} + hi * {step!r}", f"let b{number}_{row} = bracket",
              f"let r{number}_{row} = ref"]
    lines += [f"echo ts: {name}{number} {row} 0 $&{name}{number}_{row}" for name in "wbr"]
    return lines


def _works(trial, timed_offset, half, vdd, tm, begin, stop):
    """Control lines that set works, moved (the delay of a moving output) and near (1 where the run
    meets or misses a criterion by less than NEAR_V or NEAR_PS) for the last run."""
    net_out = trial.output.lower()
    end = f"{stop - 0.001:.6g}n"
    lines = [f"  let final = v({net_out})[length(v({net_out})) - 1]", "  let works = 0", "  let moved = 0"]
    if not trial.out_edge:
        return lines + [f"  meas tran swing_lo min v({net_out}) from={begin:.6g}n to={end}",
                        f"  meas tran swing_hi max v({net_out}) from={begin:.6g}n to={end}",
                        "  let swing = swing_hi - swing_lo",
                        f"  let works = swing lt {HOLD_SWING * vdd:g}",
                        f"  let near = abs(swing - {HOLD_SWING * vdd:g}) lt {NEAR_V:g}"]
    at = {0: f"{tm * 1e-9:.6g}", "x": f"{tm * 1e-9:.6g} + x", "-x": f"{tm * 1e-9:.6g} - x"}[timed_offset]
    rise = trial.out_edge == "rise"
    expected = vdd if rise else 0.0
    return lines + [
        f"  let near = abs(abs(final - {expected:g}) - {0.1 * vdd:g}) lt {NEAR_V:g}",
        f"  if abs(final - {expected:g}) lt {0.1 * vdd:g}",
        f"    let at_ref = {at}",
        f"    meas tran cross when v({net_out})={half:g} {trial.out_edge}=1 td={begin:.6g}n",
        "    let moved = cross - at_ref",
        f"    let fine = cross + {RETURN_NS * 1e-9:g}",
        f"    meas tran back {'min' if rise else 'max'} v({net_out}) from=$&fine to={end}",
        f"    let works = back {'gt' if rise else 'lt'} {half:g}",
        f"    let near = near or (abs(back - {half:g}) lt {NEAR_V:g})",
        "    if count gt 0",
        f"      let works = works and (moved le ref * {1 + PUSH_OUT:g})",
        f"      let near = near or (abs(moved - ref * {1 + PUSH_OUT:g}) lt {NEAR_PS * 1e-12:g})",
        "    end",
        "  end"]


def leakage(model, every, vdd):
    """One process for the leakage of every settled start: a short transient from the operating
    point that the state nets are given, which a bare operating point can leave for the other
    state of a latch. Results: l (supply current at the end) and one level per output, indexed by
    the start's number."""
    lines = _circuit(model, f"char {model.name} leakage", (), 0.0, vdd)
    lines.append(".control")
    for number, start in enumerate(every):
        lines += ["", f"* {start.describe()}"]
        lines += [f"alterparam {name} = {value}" for name, value in start_values(model, start).items()]
        lines += ["reset", tran(f"{LEAKAGE_NS}n"), f"let l{number} = i(vpwr)[length(i(vpwr)) - 1]",
                  f"echo ts: l {number} 0 $&l{number}"]
        for output in model.outputs:
            net = output.lower()
            lines += [f"let o{number} = v({net})[length(v({net})) - 1]", f"echo ts: o_{output} {number} 0 $&o{number}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def when(model, start):
    """Liberty's when of a start: its inputs and the outputs, which tell the states apart."""
    inputs, states = start.levels()
    values = {**inputs, **outputs(model, inputs, states)}
    return "&".join(name if values[name] else f"!{name}" for name in list(model.inputs) + list(model.outputs))


def jobs(model, corners, job):
    """Every process of a sequential cell at each corner, made with job(kind, corner, pin, output,
    edge, trials). The trials, or the leakage's starts, are worked out here once for every corner."""
    work = [("leakage", "", "", "", tuple(starts(model)))]
    work += [("arc", pin, "", "", trials) for pin, trials in arcs_by_pin(model).items()]
    for state, (_, clock, _) in model.states.items():
        for constraint in ("setup", "hold"):
            for data_edge in ("rise", "fall"):
                trials = tuple(constraint_trials(model, constraint, state, data_edge))
                work.append((constraint, clock, state, data_edge, trials))
    work += [("width", pin, "", level, tuple(trials)) for (pin, level), trials in pulses(model).items()]
    return [job(kind, corner, pin, output, edge, trials)
            for corner in corners for kind, pin, output, edge, trials in work]


def execute(job, model, corner, folder, netlist, read, launch):
    """Run one process of a sequential cell on the job's trials and return its figures in
    Liberty's units (ns, pF, pJ, nW); read parses the output for the results expected, and launch
    runs a deck."""
    vdd, slews, loads, trials = corner.vdd, model.slews, model.loads, job.trials
    if not trials:
        raise CharacterizeError(f"{model.name} {job.name}: the job has no trials")
    if job.kind == "leakage":
        names = ["l"] + [f"o_{o}" for o in model.outputs]
        found = read(launch(leakage(model, trials, vdd)), {(n, k, 0) for n in names for k in range(len(trials))})
        for k, start in enumerate(trials):
            wanted = outputs(model, *start.levels())
            for output, level in wanted.items():
                if abs(found[(f"o_{output}", k, 0)] - level * vdd) > 0.1 * vdd:
                    raise CharacterizeError(f"{model.name}: the operating point of {start.describe()} has "
                                            f"{output} at {found[(f'o_{output}', k, 0)]:.3f} V")
        return {"when": [when(model, s) for s in trials],
                "leakage_nw": [-found[("l", k, 0)] * vdd * 1e9 for k in range(len(trials))]}
    if job.kind == "arc":
        deck, windows = arc(model, job.pin, trials, slews, loads, vdd, model.settle_ns)
        found = read(launch(deck), arc_results(trials, len(slews), len(loads)))
        return arc_figures(model, job.pin, trials, found, windows, vdd)
    if job.kind in ("setup", "hold"):
        title = f"char {model.name} {job.kind} of {model.states[job.output][2]} {job.edge} on {job.pin}"
        deck = search(model, title, trials, slews, loads[0], vdd, model.settle_ns, OFFSET_LEAST_NS, OFFSET_MOST_NS)
        return {"slews_ns": list(slews), "values_ns": _searched(model, title, trials, slews, read(launch(deck),
                                                                                                  _grid(trials, slews)))}
    if job.kind == "width":
        title = f"char {model.name} {job.edge} pulse on {job.pin}"
        deck = search(model, title, trials, model.pulse_slews, loads[0], vdd, model.settle_ns, PULSE_LEAST_NS,
                      PULSE_MOST_NS, pulse=True)
        found = read(launch(deck), _grid(trials, model.pulse_slews))
        return {"slews_ns": list(model.pulse_slews), "values_ns": _searched(model, title, trials, model.pulse_slews,
                                                                             found)}
    raise CharacterizeError(f"unknown job kind {job.kind}")


def _grid(trials, slews):
    return {(f"{name}{t}", i, 0) for name in "wbr" for t in range(len(trials)) for i in range(len(slews))}


def _searched(model, title, trials, slews, found):
    """The largest least working x over the trials at each slew, in ns; every search must be bracketed."""
    for t, trial in enumerate(trials):
        for i, slew in enumerate(slews):
            if found[(f"b{t}", i, 0)] != 1:
                raise CharacterizeError(f"{title}: the search from {trial.start.describe()} at slew {slew} ns "
                                        "was not bracketed")
    return [max(found[(f"w{t}", i, 0)] for t in range(len(trials))) * 1e9 for i in range(len(slews))]


def arc_figures(model, pin, trials, found, windows, vdd):
    """Tables of the arcs from one input: for each output and output edge, the delay of the
    slowest trial and the largest slew, and the supply energy averaged over the trials less the
    load's share; and the input's charge over its swing, per input edge."""
    rows, columns = len(model.slews), len(model.loads)
    runs = by_start(trials)
    start_of = {t: number for number, (_, measured) in enumerate(runs) for t, _ in measured}
    tables = {}
    for output in dict.fromkeys(trial.output for trial in trials):
        figures = tables[output] = {}
        for out_edge in ("rise", "fall"):
            numbers = [t for t, trial in enumerate(trials) if trial.output == output and trial.out_edge == out_edge]
            if not numbers:
                raise CharacterizeError(f"{model.name}: no trial of {pin} gives a {out_edge} of {output}")
            for t in numbers:
                for i in range(rows):
                    for j in range(columns):
                        start, end = found[(f"u{t}", i, j)], found[(f"y{t}", i, j)]
                        target = vdd if out_edge == "rise" else 0.0
                        if abs(end - target) > 0.05 * vdd or abs(start - (vdd - target)) > 0.05 * vdd:
                            raise CharacterizeError(
                                f"{model.name} {pin}: from {trials[t].start.describe()} {output} goes from "
                                f"{start:.3f} to {end:.3f} V in the window of {windows[i][j]} ns at slew "
                                f"{model.slews[i]} ns and load {model.loads[j]} pF")
            figures[f"cell_{out_edge}"] = [[max(found[(f"d{t}", i, j)] for t in numbers) * 1e9
                                            for j in range(columns)] for i in range(rows)]
            figures[f"{out_edge}_transition"] = [[max(found[(f"s{t}", i, j)] for t in numbers) * 1e9
                                                  for j in range(columns)] for i in range(rows)]
            figures[f"supply_{out_edge}_pj"] = [[
                sum(-found[(f"e{start_of[t]}", i, j)] * vdd * 1e12
                    - (model.loads[j] * vdd * (found[(f"y{t}", i, j)] - found[(f"u{t}", i, j)])
                       if out_edge == "rise" else 0)
                    for t in numbers) / len(numbers) for j in range(columns)] for i in range(rows)]
    figures = {"outputs": tables, "window_ns": windows}
    for in_edge in ("rise", "fall"):
        numbers = [k for k, (start, _) in enumerate(runs) if dict(start.inputs)[pin] == (in_edge == "fall")]
        sign = -1 if in_edge == "rise" else 1
        figures[f"input_{in_edge}_pf"] = [[max(sign * found[(f"c{k}", i, j)] for k in numbers) / vdd * 1e12
                                           if numbers else None for j in range(columns)] for i in range(rows)]
    return figures


def cell_views(model, found, corner_name):
    """Leakage, pins and state groups of a sequential cell in the Liberty writer's form."""
    def result(name):
        if name not in found:
            raise CharacterizeError(f"{model.name}: no {name} results at {corner_name}")
        return found[name]

    leak = result("leakage")
    mean_leak = sum(leak["leakage_nw"]) / len(leak["leakage_nw"])
    cell = {"leakage": list(zip(leak["when"], leak["leakage_nw"])), "inputs": {}, "outputs": {},
            "sequential": [(kind, state, clock, data) for state, (kind, clock, data) in model.states.items()]}

    charges = {pin: {"rise": [], "fall": []} for pin in model.inputs}
    arcs_of = {output: [] for output in model.outputs}
    for pin, trials in arcs_by_pin(model).items():
        figures = result(f"arc_{pin}")
        for edge in ("rise", "fall"):
            charges[pin][edge] = [v for row in figures[f"input_{edge}_pf"] for v in row if v is not None]
        for output in dict.fromkeys(trial.output for trial in trials):
            tables = figures["outputs"].get(output)
            if tables is None:
                raise CharacterizeError(f"{model.name}: the arcs from {pin} at {corner_name} have no results "
                                        f"for {output}")
            timing_type, sense = arc_kind(model, pin, [trial for trial in trials if trial.output == output])
            entry = {"related": pin, "type": timing_type, "sense": sense, "slews": list(model.slews),
                     "loads": list(model.loads)}
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                entry[kind] = tables[kind]
            for edge in ("rise", "fall"):
                entry[f"{edge}_power"] = [[energy - mean_leak * figures["window_ns"][i][j] * 1e-6
                                           for j, energy in enumerate(row)]
                                          for i, row in enumerate(tables[f"supply_{edge}_pj"])]
            arcs_of[output].append(entry)

    for pin in model.inputs:
        # a clock's arcs start only on its rising edge, which then stands for both
        rising = charges[pin]["rise"] or charges[pin]["fall"]
        if not rising:
            raise CharacterizeError(f"{model.name}: no arc gives the capacitance of {pin}")
        rise, fall = max(rising), max(charges[pin]["fall"] or rising)
        cell["inputs"][pin] = {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall,
                               "max_transition": max(model.slews), "clock": pin in clocks(model),
                               "constraints": []}

    for state, (kind, clock, data) in model.states.items():
        when_clock = "rising" if kind == "ff" else "falling"
        for constraint in ("setup", "hold"):
            entry = {"related": clock, "type": f"{constraint}_{when_clock}", "slews": list(model.slews)}
            for edge in ("rise", "fall"):
                entry[edge] = result(f"{constraint}_{clock}_{state}_{edge}")["values_ns"]
            cell["inputs"][data]["constraints"].append(entry)
    for (pin, level), _ in pulses(model).items():
        pulse = cell["inputs"][pin].setdefault("pulse", {"slews": list(model.pulse_slews)})
        pulse[level] = result(f"width_{pin}_{level}")["values_ns"]

    for output in model.outputs:
        cell["outputs"][output] = {"function": model.functions[output], "max_capacitance": max(model.loads),
                                   "arcs": arcs_of[output]}
    return cell
