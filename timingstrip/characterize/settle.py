import math
import tomllib
from pathlib import Path

from timingstrip import cells
from timingstrip.characterize import CharacterizeError

CONFIG = "signoff/timingstrip.toml"


def step_times(path):
    """signoff's step_ns of each cell of a configuration: its [[cell]] entry's, else [library]'s,
    else None."""
    path = Path(path)
    try:
        found = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterizeError(f"{path}: cannot read the configuration ({error})") from None
    library = found.get("library")
    if not isinstance(library, dict) or not isinstance(library.get("cells"), list):
        raise CharacterizeError(f"{path}: no [library] with a list of cells")

    default = _number(path, "library", library.get("step_ns"))
    steps = {name: default for name in library["cells"]}
    for entry in found.get("cell", []):
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str):
            raise CharacterizeError(f"{path}: a [[cell]] without a name")
        if "step_ns" in entry:
            steps[name] = _number(path, name, entry["step_ns"])
        else:
            steps.setdefault(name, default)
    return steps


def _number(path, owner, value):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CharacterizeError(f"{path}: step_ns of {owner} is {value!r}, not a positive number")
    return float(value)


def mismatches(path=CONFIG, modules=None):
    """Each cell whose step_ns in the configuration is not its module's SETTLE_NS, or that has a
    step_ns and no SETTLE_NS; modules maps a cell to its module, by default every cell's own."""
    steps = step_times(path)
    modules = modules or {name: cells.module(name) for name in cells.CELLS}
    found = []
    for name in sorted(set(steps) | set(modules)):
        if name not in modules:
            raise CharacterizeError(f"{path}: {name} has no module")
        settle = getattr(modules[name], "SETTLE_NS", None)
        step = steps.get(name)
        if settle is None and step is None:
            continue
        if settle is None:
            found.append(f"{name}: step_ns = {step:g} for a cell without SETTLE_NS")
        elif step is None:
            found.append(f"{name}: SETTLE_NS = {settle:g} and no step_ns")
        elif step != float(settle):
            found.append(f"{name}: step_ns = {step:g} against SETTLE_NS = {settle:g}")
    return found
