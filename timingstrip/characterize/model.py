import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from timingstrip import cells
from timingstrip.characterize import CharacterizeError

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
PG_TYPES = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|^()]))")


@dataclass(frozen=True)
class Model:
    """What the characteriser needs to know of one cell."""
    name: str
    ports: tuple
    area: float
    functions: dict = field(default_factory=dict)
    pulse: tuple = ()
    slews: tuple = ()
    loads: tuple = ()
    pulse_slews: tuple = ()
    nulled: dict = field(default_factory=dict)
    settle_ns: float = 0.0
    # state name: ("ff", clock, data) or ("latch", enable, data)
    states: dict = field(default_factory=dict)
    # inner net: its value as a function of inputs and states, for the operating point of a start
    state_nodes: dict = field(default_factory=dict)

    @property
    def inputs(self):
        return tuple(p for p in self.ports if p not in SUPPLIES and p not in self.functions)

    @property
    def outputs(self):
        return tuple(p for p in self.ports if p in self.functions)

    @property
    def supplies(self):
        return tuple(p for p in self.ports if p in SUPPLIES)

    @property
    def physical(self):
        return not self.functions and not self.inputs

    @property
    def load(self):
        """A cell with inputs and no outputs, whose Liberty gives capacitance and leakage only."""
        return not self.functions and bool(self.inputs)

    @property
    def sequential(self):
        return bool(self.states)


def parse(expression):
    """A Liberty function as a nested tuple: ("pin", name), ("not", x), (op, x, y) with op & | ^."""
    tokens = []
    position = 0
    text = expression.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CharacterizeError(f"cannot read function {expression!r} at {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1

    def binary(level, at):
        operators = ("|", "^", "&")
        if level == len(operators):
            return unary(at)
        left, at = binary(level + 1, at)
        while at < len(tokens) and tokens[at] == operators[level]:
            right, at = binary(level + 1, at + 1)
            left = (operators[level], left, right)
        return left, at

    def unary(at):
        if at >= len(tokens):
            raise CharacterizeError(f"function {expression!r} ends early")
        token = tokens[at]
        if token == "!":
            inner, at = unary(at + 1)
            return ("not", inner), at
        if token == "(":
            inner, at = binary(0, at + 1)
            if at >= len(tokens) or tokens[at] != ")":
                raise CharacterizeError(f"function {expression!r} has an open bracket")
            return inner, at + 1
        if token in "&|^)":
            raise CharacterizeError(f"function {expression!r}: {token} out of place")
        return ("pin", token), at + 1

    if not tokens:
        raise CharacterizeError("empty function")
    tree, at = binary(0, 0)
    if at != len(tokens):
        raise CharacterizeError(f"function {expression!r}: {' '.join(tokens[at:])} left over")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise CharacterizeError(f"function names {tree[1]}, which is no input")
        return bool(values[tree[1]])
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left and right, "|": left or right, "^": left != right}[kind]


def sense(function, pin, inputs):
    """timing_sense of an arc from pin to an output with this function, over every input vector."""
    tree = parse(function)
    rises = falls = False
    others = [p for p in inputs if p != pin]
    for vector in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, vector))
        low = evaluate(tree, {**values, pin: 0})
        high = evaluate(tree, {**values, pin: 1})
        rises |= high and not low
        falls |= low and not high
    if rises and falls:
        return "non_unate"
    if rises:
        return "positive_unate"
    if falls:
        return "negative_unate"
    raise CharacterizeError(f"output {function!r} does not depend on {pin}")


def ports(netlist, name):
    """Port order of the subcircuit in an extracted netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise CharacterizeError(f"{path}: extracted netlist missing; run signoff extract first")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return tuple(words[2:])
    raise CharacterizeError(f"{path}: no subcircuit {name}")


def area(lef, name):
    """Width times height from the SIZE line of a cell's LEF."""
    path = Path(lef)
    if not path.is_file():
        raise CharacterizeError(f"{path}: LEF missing")
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise CharacterizeError(f"{path}: no SIZE in the LEF of {name}")
    try:
        return round(float(match.group(1)) * float(match.group(2)), 6)
    except ValueError:
        raise CharacterizeError(f"{path}: SIZE {match.group(0).strip()} is not two numbers") from None


def from_module(name, found_ports, cell_area, module=None):
    """The model of a cell from its module's Liberty attributes and the given ports; module
    stands in for the cell's entry in cells.CELLS, for a cell that has no layout yet."""
    module = module or cells.module(name)
    functions = dict(getattr(module, "FUNCTIONS", {}))
    for pin in functions:
        if pin not in found_ports:
            raise CharacterizeError(f"{name}: output {pin} is no port of the extracted netlist")
    model = Model(name, tuple(found_ports), cell_area, functions,
                  tuple(getattr(module, "PULSE_WIDTH", ())), tuple(getattr(module, "SLEWS_NS", ())),
                  tuple(getattr(module, "LOADS_PF", ())), tuple(getattr(module, "PULSE_SLEWS_NS", ())),
                  dict(getattr(module, "PULSE_NULLED", {})), float(getattr(module, "SETTLE_NS", 0.0)),
                  dict(getattr(module, "STATES", {})), dict(getattr(module, "STATE_NODES", {})))
    if functions and (len(model.slews) < 2 or len(model.loads) < 2 or model.settle_ns <= 0):
        raise CharacterizeError(f"{name}: a cell with outputs needs SLEWS_NS, LOADS_PF and SETTLE_NS")
    if model.load and (len(model.slews) < 2 or model.settle_ns <= 0):
        raise CharacterizeError(f"{name}: a cell with inputs alone needs SLEWS_NS and SETTLE_NS")
    if model.pulse and not model.pulse_slews:
        raise CharacterizeError(f"{name}: a pulse width needs PULSE_SLEWS_NS")
    for state, (kind, clock, data) in model.states.items():
        if kind not in ("ff", "latch") or clock not in model.inputs or data not in model.inputs:
            raise CharacterizeError(f"{name}: state {state} is {kind} on {clock} and {data}, not a flip-flop or "
                                    "latch on two inputs")
    if model.states and not model.state_nodes:
        raise CharacterizeError(f"{name}: a cell with states needs STATE_NODES")
    for function in list(functions.values()) + list(model.state_nodes.values()):
        for token in re.findall(r"[A-Za-z_]\w*", function):
            if token not in model.inputs and token not in model.states:
                raise CharacterizeError(f"{name}: function {function!r} names {token}, which is no input or state")
    return model


def load(name, extracted="build/extracted", lef="build/lef"):
    found = ports(Path(extracted) / f"{name}.spice", name)
    return from_module(name, found, area(Path(lef) / f"{name}.lef", name))
