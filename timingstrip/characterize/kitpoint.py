import argparse
import math
import shutil
import sys
from pathlib import Path

from timingstrip import spice
from timingstrip.characterize import CharacterizeError, decks, run
from timingstrip.characterize import liberty as reader
from timingstrip.characterize.chaincheck import KIT_BUFFER, kit_library
from timingstrip.characterize.model import Model, ports

NETLIST = f"build/extracted/{KIT_BUFFER}.spice"
FOLDER = f"build/kitpoint/{KIT_BUFFER}"
# 0.2236 ns and 0.2321 pF, the table load nearest a chain stage's line of about 0.25 pF
SLEW_INDEX = 3
LOAD_INDEX = 4
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# thresholds of the characteriser's arc deck, in % of VDD
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}


def _number(attributes, key):
    if key not in attributes:
        raise CharacterizeError(f"the Liberty has no {key}")
    try:
        return float(attributes[key])
    except (TypeError, ValueError):
        raise CharacterizeError(f"the Liberty's {key} is not a number: {attributes[key]!r}") from None


def ramp_name(library):
    """Name of the library's driver waveform, which must run straight across the swing in
    slew / decks.SLEW_SPAN at every input slew, as the arc deck's ramp does."""
    found = reader.groups(library, "normalized_driver_waveform")
    if len(found) != 1:
        raise CharacterizeError(f"the Liberty has {len(found)} normalized_driver_waveform groups, not one")
    (slews, levels), values = reader.table(library, "normalized_driver_waveform")
    for slew, times in zip(slews, values):
        for level, time in zip(levels, times):
            if not math.isclose(time, level * slew / decks.SLEW_SPAN, rel_tol=1e-6, abs_tol=1e-9):
                raise CharacterizeError(f"the driver waveform at slew {slew} ns reaches {level} of the swing "
                                        f"at {time} ns, which is no straight ramp")
    return found[0]["attributes"].get("driver_waveform_name", "")


def conditions(library):
    """The corner of a Liberty's default operating conditions, once its thresholds, slew derate
    and driver waveform are found to be those of the characteriser's arc deck."""
    attributes = library["attributes"]
    for key, wanted in THRESHOLDS.items():
        value = _number(attributes, key)
        if value != wanted:
            raise CharacterizeError(f"the Liberty's {key} is {value:g}, the arc deck's {wanted:g}")
    ramp_name(library)
    try:
        corner = spice.Corner.parse(attributes.get("default_operating_conditions", ""))
    except spice.SpiceError as error:
        raise CharacterizeError(f"default_operating_conditions: {error}") from None
    voltage, temperature = _number(attributes, "nom_voltage"), _number(attributes, "nom_temperature")
    if (voltage, temperature) != (corner.vdd, corner.temp):
        raise CharacterizeError(f"nominal {voltage:g} V and {temperature:g} C differ from corner {corner.name}")
    return corner


def grid_point(library, slew_index=SLEW_INDEX, load_index=LOAD_INDEX, cell=KIT_BUFFER, output="X"):
    """(input slew in ns, load in pF, entry of each of TABLES) at one grid point of a cell's one
    arc, whose tables must share their axes and whose inputs follow the straight driver waveform."""
    cells = reader.groups(library, "cell", cell)
    if len(cells) != 1:
        raise CharacterizeError(f"the Liberty has {len(cells)} cells named {cell}")
    ramp = ramp_name(library)
    for key in ("driver_waveform_rise", "driver_waveform_fall"):
        if cells[0]["attributes"].get(key) != ramp:
            raise CharacterizeError(f"{cell}'s {key} is not the straight waveform {ramp!r}")

    timing = reader.pin_timing(library, cell, output)
    found = {kind: reader.table(timing, kind) for kind in TABLES}
    slews, loads = found[TABLES[0]][0]
    for kind, (index, _) in found.items():
        if len(index) != 2 or not all(len(a) == len(b) and all(math.isclose(x, y, rel_tol=1e-6) for x, y in zip(a, b))
                                      for a, b in zip(index, (slews, loads))):
            raise CharacterizeError(f"{cell} {kind} has other axes than {TABLES[0]}")
    if not (0 <= slew_index < len(slews) and 0 <= load_index < len(loads)):
        raise CharacterizeError(f"grid point ({slew_index}, {load_index}) is outside the {len(slews)} by "
                                f"{len(loads)} tables")
    return slews[slew_index], loads[load_index], {k: v[slew_index][load_index] for k, (_, v) in found.items()}


def figures(text, vdd, slew, load, windows):
    """The four figures in ns from the arc deck's output at one point; a missing or garbled
    result and an output off its rail are errors."""
    found = run.read(text, run.grid(decks.ARC_RESULTS, 1, 1))
    tables = run.arc_figures(found, "positive_unate", [slew], [load], vdd, windows)
    return {kind: tables[kind][0][0] for kind in TABLES}


def simulate(corner, netlist, slew, load, folder, cell=KIT_BUFFER):
    """The characteriser's arc deck from A to X at one slew and load, on the given netlist."""
    model = Model(cell, ports(netlist, cell), 0.0, functions={"X": "A"})
    deck, windows = decks.arc(model, "A", "X", "positive_unate", [slew], [load], corner.vdd)
    return figures(spice.execute(deck, corner, folder, [netlist]), corner.vdd, slew, load, windows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kitpoint")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--folder", default=FOLDER)
    parser.add_argument("--slew-index", type=int, default=SLEW_INDEX)
    parser.add_argument("--load-index", type=int, default=LOAD_INDEX)
    args = parser.parse_args(argv)
    try:
        library = kit_library()
        corner = conditions(library)
        slew, load, table = grid_point(library, args.slew_index, args.load_index)

        # the run folder must start empty
        folder = Path(args.folder)
        if folder.exists():
            shutil.rmtree(folder)
        simulated = simulate(corner, args.netlist, slew, load, folder)
    except (CharacterizeError, spice.SpiceError) as error:
        print(f"kitpoint: {error}", file=sys.stderr)
        return 1

    print(f"{KIT_BUFFER} A to X on {args.netlist} at {corner.name} ({corner.temp:g} C, {corner.vdd:g} V), "
          f"input slew {slew:g} ns, load {load:g} pF")
    for kind in TABLES:
        print(f"{kind}: {simulated[kind]:.4f} ns simulated, {table[kind]:.4f} ns in the kit's Liberty, "
              f"ratio {simulated[kind] / table[kind]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
