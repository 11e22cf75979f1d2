import itertools

from timingstrip.characterize import CharacterizeError

# table slews are 20 % to 80 % times, so a straight ramp takes slew / 0.6 from rail to rail
SLEW_SPAN = 0.6
START_NS = 0.5
# 5 ps moves a delay by under 0.1 ps against 1 ps at the design load
STEP_PS = 5
# every run takes the steps that signoff's truncation-error control allows, under this ceiling,
# which bounds them where nothing moves. Against 5 ps throughout, 20 ps keeps every Liberty figure
# within 0.5 % or 1 ps, and 100 ps moves edff_x1's energy at the largest slew and load by more
CEILING_PS = 20
# a run whose outcome turns on a fraction of a picosecond keeps 5 ps: a search run near one of its
# criteria, and the run that times the nulling, which the stated pulse width rounds up to 10 ps.
# The high pulse's nulling time at tt and 0.15 ns lies 0.04 ps under a step of that rounding
FINE_CEILING_PS = STEP_PS
# the output must be within this share of VDD of its rail when an edge's window closes. After
# nulling, only the weak static path holds Y, and the nulling edge couples up to 2 % of VDD onto it
SETTLED = 0.05

ARC_RESULTS = tuple(f"{name}{edge}" for name in "dsequy" for edge in (1, 2))
# signoff's options for its own arc runs, so that both integrate alike
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol={abstol:.3g}"


def ramp_ns(slew_ns):
    return slew_ns / SLEW_SPAN


def nodes(model, rename=None):
    """Instance node of each port: supplies to 0 or vpwr, signals to their lower-case name."""
    rename = rename or {}
    found = []
    for port in model.ports:
        if port in ("VGND", "VNB"):
            found.append("0")
        elif port in ("VPWR", "VPB"):
            found.append("vpwr")
        else:
            found.append(rename.get(port, port.lower()))
    return " ".join(found)


def sides(model, pin, output):
    """Side inputs of an arc; a single-input cell has none."""
    others = [p for p in model.inputs if p != pin]
    if others:
        raise CharacterizeError(f"{model.name}: arcs with side inputs ({', '.join(others)}) are not written yet")
    return {}


def window_ns(model, slew_ns, load_pf):
    """Time given to one edge: its ramp, the cell's own settling time and 4 ns per pF of load."""
    return round(ramp_ns(slew_ns) + model.settle_ns + 4 * load_pf, 3)


def delay(name, net_in, in_edge, net_out, out_edge, half):
    """meas line of a 50 % delay. ngspice searches trig and targ each from the start of the run,
    so an output that crosses before its input (a receiver with hysteresis on a slow ramp) gives
    a negative delay, and a crossing that never comes fails the measure."""
    return f"meas tran {name} trig v({net_in}) val={half:g} {in_edge}=1 targ v({net_out}) val={half:g} {out_edge}=1"


def tran(stop, ceiling_ps=CEILING_PS):
    """tran line to stop (ngspice's text of a time) with a step ceiling."""
    return f"tran {min(STEP_PS, ceiling_ps):g}p {stop} 0 {ceiling_ps:g}p"


def _ramped(model, title, net, vdd, params=(), loads=()):
    """Head of a deck whose input ramps from level to the other rail after t1, up to .control."""
    return [f"char {model.name} {title}", ".param tr=0.1n", *params, ".param level=0", f".param t1={START_NS}n",
            f"va {net} 0 pwl(0 {{level*vdd}} {{t1}} {{level*vdd}} {{t1+tr}} {{(1-level)*vdd}})",
            f"xdut {nodes(model)} {model.name}", *loads, "vpwr vpwr 0 {vdd}", OPTIONS.format(abstol=vdd * 1e-9),
            ".control"]


def arc(model, pin, output, sense, slews_ns, loads_pf, vdd, ceiling_ps=CEILING_PS):
    """One process for an arc: at every (slew, load) point, an input rise and an input fall.

    Each edge is a run of its own from the DC state before it, as Liberty assumes; a fall that
    followed the rise would start from a Y that the weak static path has not yet brought to VDD."""
    sides(model, pin, output)
    if sense not in ("positive_unate", "negative_unate"):
        raise CharacterizeError(f"{model.name}: a {sense} arc from {pin} to {output} is not written yet")
    net_in, net_out = pin.lower(), output.lower()
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    out_first = "rise" if sense == "positive_unate" else "fall"
    out_second = "fall" if out_first == "rise" else "rise"
    lines = _ramped(model, f"{pin} to {output}", net_in, vdd, [".param cload=0.01p"], [f"cl {net_out} 0 {{cload}}"])
    windows = []
    for i, slew in enumerate(slews_ns):
        windows.append([])
        for j, load in enumerate(loads_pf):
            window = window_ns(model, slew, load)
            windows[-1].append(window)
            stop = START_NS + window
            lines += ["", f"* slew {slew} ns, load {load} pF",
                      f"alterparam tr = {ramp_ns(slew):.6g}n", f"alterparam cload = {load:.6g}p"]
            for edge, (in_edge, out_edge) in enumerate((("rise", out_first), ("fall", out_second)), 1):
                k = f"{edge}_{i}_{j}"
                lines += [
                    f"alterparam level = {0 if in_edge == 'rise' else 1}",
                    "reset",
                    tran(f"{stop:.6g}n", ceiling_ps),
                    delay(f"d{k}", net_in, in_edge, net_out, out_edge, half),
                    _slew(f"s{k}", net_out, out_edge, low, high),
                    f"meas tran e{k} integ i(vpwr) from={START_NS}n to={stop:.6g}n",
                    f"meas tran q{k} integ i(va) from={START_NS}n to={stop:.6g}n",
                    f"meas tran u{k} find v({net_out}) at={START_NS:.6g}n",
                    f"meas tran y{k} find v({net_out}) at={stop - 0.001:.6g}n",
                ]
                for name in "dsequy":
                    lines.append(f"echo ts: {name}{edge} {i} {j} $&{name}{k}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", windows


def charge(model, pin, slews_ns, vdd, ceiling_ps=CEILING_PS):
    """One process for the charge into an input with no arc: a rise and a fall at every slew,
    each from the DC state before it and over a window that lets the cell settle."""
    net = pin.lower()
    lines = _ramped(model, f"{pin} charge", net, vdd)
    windows = []
    for i, slew in enumerate(slews_ns):
        window = round(ramp_ns(slew) + model.settle_ns, 3)
        windows.append([window])
        stop = START_NS + window
        lines += ["", f"* slew {slew} ns", f"alterparam tr = {ramp_ns(slew):.6g}n"]
        for edge, level in ((1, 0), (2, 1)):
            lines += [f"alterparam level = {level}", "reset", tran(f"{stop:.6g}n", ceiling_ps),
                      f"meas tran q{edge}_{i} integ i(va) from={START_NS}n to={stop:.6g}n",
                      f"echo ts: q{edge} {i} 0 $&q{edge}_{i}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", windows


def _slew(name, net, edge, low, high):
    if edge == "rise":
        return f"meas tran {name} trig v({net}) val={low:g} rise=1 targ v({net}) val={high:g} rise=1"
    return f"meas tran {name} trig v({net}) val={high:g} fall=1 targ v({net}) val={low:g} fall=1"
def leakage(model, vdd):
    """One process for a cell's leakage: an .op in each input state."""
    inputs = model.inputs
    lines = [f"char {model.name} leakage"]
    lines += [f".param level_{p.lower()}=0" for p in inputs]
    lines += [f"v{p.lower()} {p.lower()} 0 {{level_{p.lower()}}}" for p in inputs]
    lines += [f"xdut {nodes(model)} {model.name}", "vpwr vpwr 0 {vdd}"]
    lines.append(".control")
    for state, vector in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        lines.append("")
        for p, level in zip(inputs, vector):
            lines.append(f"alterparam level_{p.lower()} = {level * vdd:g}")
        lines += ["reset", "op", f"let leak_{state} = -i(vpwr) * {vdd:g}",
                  f"echo ts: leak {state} 0 $&leak_{state}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _pulse_circuit(model, pin, output, loads_pf, vdd):
    net_in, net_out = pin.lower(), output.lower()
    return [
        ".param tr=0.1n",
        ".param width=1n",
        ".param level=0",
        f".param t1={START_NS}n",
        f"va {net_in} 0 pwl(0 {{level*vdd}} {{t1}} {{level*vdd}} {{t1+tr}} {{(1-level)*vdd}} "
        f"{{t1+width}} {{(1-level)*vdd}} {{t1+width+tr}} {{level*vdd}})",
        f"xsmall {nodes(model, {output: net_out + '_small'})} {model.name}",
        f"xlarge {nodes(model, {output: net_out + '_large'})} {model.name}",
        f"cl_small {net_out}_small 0 {loads_pf[0]:.6g}p",
        f"cl_large {net_out}_large 0 {loads_pf[-1]:.6g}p",
        "vpwr vpwr 0 {vdd}",
        OPTIONS.format(abstol=vdd * 1e-9),
    ]


def _late(net, indent=""):
    """The last value of the output at each load, for the full-pulse test."""
    return [f"{indent}let late_{load} = v({net}_{load})[length(v({net}_{load})) - 1]" for load in ("small", "large")]


def _full(net, high, vdd):
    """ngspice expression: the output pulse at both loads passed 90 % of the swing and came back."""
    v10, v90 = 0.1 * vdd, 0.9 * vdd
    if high:
        return (f"(vecmax(v({net}_small)) gt {v90:g}) and (vecmax(v({net}_large)) gt {v90:g})"
                f" and (late_small lt {v10:g}) and (late_large lt {v10:g})")
    return (f"(vecmin(v({net}_small)) lt {v10:g}) and (vecmin(v({net}_large)) lt {v10:g})"
            f" and (late_small gt {v90:g}) and (late_large gt {v90:g})")


def _null_target(node, edge, vdd):
    """meas target of a nulled node: back above 90 % of VDD if it rises, else below 10 %."""
    level = 0.9 * vdd if edge == "rise" else 0.1 * vdd
    return level, f"val={level:g} {edge}=1"


def pulse(model, pin, output, sense, edge, slews_ns, loads_pf, vdd, shortest_ns, longest_ns, tries, nulled=None):
    """One process for a min_pulse_width of an input, high or low: a bisection at each slew.

    A pulse is full when the output passes 90 % of its swing at the smallest and the largest
    table load and is back within 10 % of its rail a settling time after the trailing edge.
    nulled = (node, edge) is the inner node that the leading edge drives and the cell then nulls;
    the longest pulse also times it, from the leading edge at 50 % to the node nulled."""
    sides(model, pin, output)
    net_in, net_out = pin.lower(), output.lower()
    settle = window_ns(model, 0, loads_pf[-1])
    level = 0 if edge == "high" else 1
    lead = "rise" if level == 0 else "fall"
    lines = [f"char {model.name} pulse width on {pin}"] + _pulse_circuit(model, pin, output, loads_pf, vdd) + [
        ".control",
        "* loop state lives in the const plot, where a later let finds and updates it",
        "setplot const",
        "let width = 0",
        "let stop = 0",
        "let late_small = 0",
        "let late_large = 0",
        "let full = 0",
        "let null_time = 0",
        f"alterparam level = {level}",
    ]
    null_lines = []
    run = [f"  {tran('$&stop')}"]
    if nulled:
        run = ["  if count eq 0", f"    {tran('$&stop', FINE_CEILING_PS)}", "  else", f"  {run[0]}", "  end"]
        node, node_edge = nulled
        _, target = _null_target(node, node_edge, vdd)
        null_lines = [
            f"    meas tran null_small trig v({net_in}) val={vdd / 2:g} {lead}=1 targ v(xsmall.{node}) {target}",
            f"    meas tran null_large trig v({net_in}) val={vdd / 2:g} {lead}=1 targ v(xlarge.{node}) {target}",
            "    let null_time = null_small",
            "    if null_large gt null_small",
            "      let null_time = null_large",
            "    end",
        ]
    for i, slew in enumerate(slews_ns):
        tr = ramp_ns(slew)
        short = max(shortest_ns, tr * 1.05)
        full = _full(net_out, (level == 0) == (sense == "positive_unate"), vdd)
        lines += [
            "",
            f"* slew {slew} ns",
            f"alterparam tr = {tr:.6g}n",
            f"let short = {short * 1e-9:.6g}",
            f"let long = {longest_ns * 1e-9:.6g}",
            "let count = 0",
            "let bracket = 0",
            f"while count lt {tries + 2}",
            "  if count eq 0",
            "    let width = long",
            "  else",
            "    if count eq 1",
            "      let width = short",
            "    else",
            "      let width = (short + long) / 2",
            "    end",
            "  end",
            "  alterparam width = $&width",
            "  reset",
            f"  let stop = {(START_NS + settle) * 1e-9:.6g} + width + {tr * 1e-9:.6g}",
        ] + run + _late(net_out, "  ") + [
            f"  let full = {full}",
            "  if count eq 0",
            "    let bracket = full",
        ] + null_lines + [
            "  else",
            "    if count eq 1",
            "      let bracket = bracket and not full",
            "    else",
            "      if full",
            "        let long = width",
            "      else",
            "        let short = width",
            "      end",
            "    end",
            "  end",
            "  let count = count + 1",
            "end",
            f"let bracket_{i} = bracket",
            f"let width_{i} = long",
            f"let null_{i} = null_time",
            f"echo ts: bracket_{edge} {i} 0 $&bracket_{i}",
            f"echo ts: width_{edge} {i} 0 $&width_{i}",
        ]
        if nulled:
            lines.append(f"echo ts: null_{edge} {i} 0 $&null_{i}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_check(model, pin, output, sense, edge, slew_ns, widths_ns, loads_pf, vdd, nulled=None):
    """Deck body that applies one pulse of each width and prints whether the output pulse is full
    and, with nulled, whether the node was nulled when the trailing edge reached 50 %."""
    net_in, net_out = pin.lower(), output.lower()
    level = 0 if edge == "high" else 1
    trail = "fall" if level == 0 else "rise"
    tr = ramp_ns(slew_ns)
    settle = window_ns(model, 0, loads_pf[-1])
    lines = _pulse_circuit(model, pin, output, loads_pf, vdd) + [
        ".control",
        f"alterparam tr = {tr:.6g}n",
        f"alterparam level = {level}",
    ]
    for k, width in enumerate(widths_ns):
        stop = START_NS + settle + width + tr
        lines += [
            "",
            f"alterparam width = {width:.6g}n",
            "reset",
            f"tran {STEP_PS}p {stop:.6g}n",
        ] + _late(net_out) + [
            f"let full_{k} = {_full(net_out, (level == 0) == (sense == 'positive_unate'), vdd)}",
            f"echo ts: full_{edge} {k} 0 $&full_{k}",
        ]
        if nulled:
            node, node_edge = nulled
            target, _ = _null_target(node, node_edge, vdd)
            compare = "ge" if node_edge == "rise" else "le"
            lines += [
                f"meas tran at_small_{k} find v(xsmall.{node}) when v({net_in})={vdd / 2:g} {trail}=1",
                f"meas tran at_large_{k} find v(xlarge.{node}) when v({net_in})={vdd / 2:g} {trail}=1",
                f"let nulled_{k} = (at_small_{k} {compare} {target:g}) and (at_large_{k} {compare} {target:g})",
                f"echo ts: nulled_{edge} {k} 0 $&nulled_{k}",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
