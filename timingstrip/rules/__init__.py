import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TABLE = Path(__file__).with_name("sky130.toml")

KINDS = {"width", "spacing", "enclosure", "enclosure_one_side", "extension", "area"}
DECKS = {"kit", "own"}
RULE_KEYS = {"layer", "other", "context", "kind", "value", "deck"}
DEVICE_KEYS = {"model", "w_min", "l_min", "long", "cells"}
SECTIONS = {"grid", "layer", "template", "rule", "device"}
TEMPLATE_KEYS = {
    "site", "site_width", "height", "rail_width", "li1_rail_width", "well_bottom", "well_top",
    "well_overhang", "track_x0", "track_y0", "track_pitch_x", "track_pitch_y", "nfet_bottom",
    "nfet_top", "nsdm_top", "psdm_bottom", "slack", "poly_edge", "hvtp_bottom",
}
# layers a rule may name that are derived, not drawn
DERIVED = {"gate", "pfet"}


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    kind: str
    value: float
    deck: str
    other: str | None = None
    context: tuple[str, ...] = ()


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w_min: float
    l_min: float
    long: tuple[tuple[float, float], ...] = ()
    cells: tuple[str, ...] = ()

    def allows_cell(self, cell):
        return not self.cells or cell in self.cells

    def allows(self, w, l):
        if w < self.w_min - 1e-9 or l < self.l_min - 1e-9:
            return False
        if l > self.l_min + 1e-9:
            return any(abs(w - lw) < 1e-9 and abs(l - ll) < 1e-9 for lw, ll in self.long)
        return True


@dataclass
class Rules:
    grid: float
    layers: dict
    template: dict
    rules: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)

    def __getitem__(self, name):
        try:
            return self.rules[name].value
        except KeyError:
            raise RuleError(f"no rule {name!r} in the table") from None

    def layer(self, name):
        try:
            return tuple(self.layers[name])
        except KeyError:
            raise RuleError(f"no layer {name!r} in the table") from None

    def t(self, name):
        try:
            return self.template[name]
        except KeyError:
            raise RuleError(f"no template value {name!r} in the table") from None

    def device(self, name):
        try:
            return self.devices[name]
        except KeyError:
            raise RuleError(f"no device {name!r} in the table") from None

    def misplaced(self, cell, mos):
        """Devices of a cell that the table keeps to other cells, as 'name (device)'."""
        return [f"{m.name} ({m.device})" for m in mos if not self.device(m.device).allows_cell(cell)]


def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{where}: {value!r} is not a number")
    if value < 0:
        raise RuleError(f"{where}: {value!r} is negative")
    return float(value)


def _unknown(where, given, allowed):
    extra = set(given) - set(allowed)
    if extra:
        raise RuleError(f"{where}: unknown key {sorted(extra)[0]!r}")


def load(path=TABLE):
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"{path}: rule table missing") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {error}") from None

    _unknown(path.name, raw, SECTIONS)
    for section in SECTIONS:
        if section not in raw:
            raise RuleError(f"{path.name}: section [{section}] missing")

    _unknown("[grid]", raw["grid"], {"manufacturing"})
    grid = _number("grid.manufacturing", raw["grid"].get("manufacturing"))

    layers = {}
    for name, pair in raw["layer"].items():
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(n, int) and not isinstance(n, bool) and n >= 0 for n in pair)):
            raise RuleError(f"layer.{name}: {pair!r} is not [layer, datatype]")
        layers[name] = tuple(pair)

    _unknown("[template]", raw["template"], TEMPLATE_KEYS)
    template = {}
    for key in TEMPLATE_KEYS:
        if key not in raw["template"]:
            raise RuleError(f"template.{key} missing")
        value = raw["template"][key]
        template[key] = value if key == "site" else _number(f"template.{key}", value)
    if not isinstance(template["site"], str):
        raise RuleError("template.site is not a name")

    table = Rules(grid, layers, template)
    for name, entry in raw["rule"].items():
        where = f"rule.{name}"
        if not isinstance(entry, dict):
            raise RuleError(f"{where}: not a table")
        _unknown(where, entry, RULE_KEYS)
        for key in ("layer", "kind", "value", "deck"):
            if key not in entry:
                raise RuleError(f"{where}: {key} missing")
        if entry["kind"] not in KINDS:
            raise RuleError(f"{where}: unknown kind {entry['kind']!r}")
        if entry["deck"] not in DECKS:
            raise RuleError(f"{where}: unknown deck {entry['deck']!r}")
        for key in ("layer", "other"):
            if key in entry and entry[key] not in layers and entry[key] not in DERIVED:
                raise RuleError(f"{where}: unknown layer {entry[key]!r}")
        context = entry.get("context", [])
        if not isinstance(context, list) or any(c not in layers for c in context):
            raise RuleError(f"{where}: bad context {context!r}")
        value = _number(f"{where}.value", entry["value"])
        # an area in um2 has no grid
        if entry["kind"] != "area" and abs(round(value / grid) * grid - value) > 1e-9:
            raise RuleError(f"{where}: {value} is off the {grid} grid")
        table.rules[name] = Rule(name, entry["layer"], entry["kind"], value, entry["deck"],
                                 entry.get("other"), tuple(context))

    for name, entry in raw["device"].items():
        where = f"device.{name}"
        if not isinstance(entry, dict):
            raise RuleError(f"{where}: not a table")
        _unknown(where, entry, DEVICE_KEYS)
        for key in ("model", "w_min", "l_min"):
            if key not in entry:
                raise RuleError(f"{where}: {key} missing")
        pairs = []
        for pair in entry.get("long", []):
            if not isinstance(pair, list) or len(pair) != 2:
                raise RuleError(f"{where}.long: {pair!r} is not [w, l]")
            pairs.append((_number(f"{where}.long", pair[0]), _number(f"{where}.long", pair[1])))
        cells = entry.get("cells", [])
        if not isinstance(cells, list) or ("cells" in entry and not cells) or not all(isinstance(c, str) and c for c in cells):
            raise RuleError(f"{where}.cells: {cells!r} is not a list of cell names")
        table.devices[name] = Device(name, str(entry["model"]), _number(f"{where}.w_min", entry["w_min"]),
                                     _number(f"{where}.l_min", entry["l_min"]), tuple(pairs), tuple(cells))
    return table
