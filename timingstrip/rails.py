import re
from pathlib import Path

from timingstrip.draw import labels, read_cell, region
from timingstrip.template import rail_levels


class RailError(ValueError):
    pass


def _expected(rules, width):
    half = rules.t("rail_width") / 2
    return [(net, (0.0, y - half, width, y + half)) for y, net in rail_levels(rules)]


def _covers(box, rail, tolerance=1e-6):
    x1, y1, x2, y2 = box
    return (x1 <= rail[0] + tolerance and y1 <= rail[1] + tolerance
            and x2 >= rail[2] - tolerance and y2 >= rail[3] - tolerance)


def check_gds(path, cell_name, rules):
    """Problems with the rail order of one cell's GDS; an empty list means VGND, VPWR, VGND from the bottom."""
    path = Path(path)
    if not path.is_file():
        raise RailError(f"{path}: no GDS")
    layout, cell = read_cell(path, cell_name, RailError)
    dbu = layout.dbu

    outline = region(layout, cell, rules, "areaid_sc")
    if outline.is_empty():
        raise RailError(f"{path}: no areaid.standardc outline")
    width = outline.bbox().width() * dbu
    metal = list(region(layout, cell, rules, "met1").each_merged())
    texts = labels(layout, cell, rules, "met1_label")

    problems = []
    for net, rail in _expected(rules, width):
        pieces = [p for p in metal if _covers(tuple(v * dbu for v in (p.bbox().left, p.bbox().bottom,
                                                                       p.bbox().right, p.bbox().top)), rail)]
        if not pieces:
            problems.append(f"{cell_name}: no met1 rail at y = {(rail[1] + rail[3]) / 2:.3f}")
            continue
        names = {text for text, point in texts if any(p.inside(point) for p in pieces)}
        if names != {net}:
            found = ", ".join(sorted(names)) or "no label"
            problems.append(f"{cell_name}: rail at y = {(rail[1] + rail[3]) / 2:.3f} carries {found}, not {net}")
    return problems


PIN = re.compile(r"^\s*PIN\s+(\S+)\s*$")
LAYER = re.compile(r"^\s*LAYER\s+(\S+)\s*;\s*$")
RECT = re.compile(r"^\s*RECT\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*;\s*$")
SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;\s*$")


def read_lef(text, source="<lef>"):
    """Cell width and the met1 rectangles of each pin of a one-macro LEF."""
    width = None
    pins = {}
    pin = layer = None
    macros = 0
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("MACRO "):
            macros += 1
        elif SIZE.match(line):
            width = float(SIZE.match(line).group(1))
        elif PIN.match(line):
            pin = PIN.match(line).group(1)
            pins.setdefault(pin, [])
        elif pin and stripped == f"END {pin}":
            pin = layer = None
        elif LAYER.match(line):
            layer = LAYER.match(line).group(1)
        elif stripped.startswith("RECT"):
            match = RECT.match(line)
            if not match:
                raise RailError(f"{source}: line {number}: cannot read {stripped!r}")
            if pin and layer == "met1":
                pins[pin].append(tuple(float(v) for v in match.groups()))
    if macros != 1 or width is None:
        raise RailError(f"{source}: not a LEF of one macro with a SIZE")
    return width, pins


def check_lef(text, rules, source="<lef>"):
    width, pins = read_lef(text, source)
    problems = []
    for net, rail in _expected(rules, width):
        owners = sorted(name for name, rects in pins.items() if any(_covers(r, rail) for r in rects))
        if owners != [net]:
            found = ", ".join(owners) or "no pin"
            problems.append(f"{source}: rail at y = {(rail[1] + rail[3]) / 2:.3f} is {found}, not {net}")
    return problems
