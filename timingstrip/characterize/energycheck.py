import dataclasses

from timingstrip.characterize import CharacterizeError, decks, liberty, library, model, run

# each edge of the second run has this long to settle, far past any cell's own SETTLE_NS
LONG_SETTLE_NS = 20.0


def stated(lib_text, cell, pin, output):
    """Liberty's internal energy per output edge at the first slew and load, and its leakage by
    input vector, for a single-input cell."""
    parsed = liberty.parse(lib_text)
    found = liberty.groups(parsed, "cell", cell)
    if len(found) != 1:
        raise CharacterizeError(f"the Liberty has {len(found)} cells named {cell}")
    pins = liberty.groups(found[0], "pin", output)
    powers = [g for g in liberty.groups(pins[0], "internal_power")
              if g["attributes"].get("related_pin") == pin] if pins else []
    if len(powers) != 1:
        raise CharacterizeError(f"{cell} pin {output} has {len(powers)} internal_power groups from {pin}")
    energy = {}
    for edge in ("rise", "fall"):
        _, values = liberty.table(powers[0], f"{edge}_power")
        energy[edge] = values[0][0]

    leakage = {}
    for group in liberty.groups(found[0], "leakage_power"):
        when = group["attributes"].get("when", "")
        if when not in (pin, f"!{pin}"):
            raise CharacterizeError(f"{cell}: leakage state {when!r} is not a state of {pin}")
        leakage[(0 if when.startswith("!") else 1,)] = float(group["attributes"]["value"])
    if len(leakage) != 2:
        raise CharacterizeError(f"{cell}: {len(leakage)} leakage states for one input")
    return energy, leakage


def ratios(found, stated_energy):
    """Liberty's energy over the long run's, per output edge; the long run's must be positive."""
    result = {}
    for edge in ("rise", "fall"):
        simulated = found[edge]
        if not simulated > 0:
            raise CharacterizeError(f"the long run gives {simulated} pJ on the {edge} edge")
        result[edge] = stated_energy[edge] / simulated
    return result


def main(argv=None):
    args, found, (_, vdd, header, netlist, folder), lib_text = run.command_bench(
        "python -m timingstrip.characterize.energycheck", argv)
    if len(found.inputs) != 1 or len(found.outputs) != 1:
        raise CharacterizeError(f"{args.cell}: the check is written for one input and one output")
    pin, output = found.inputs[0], found.outputs[0]
    energy, leakage = stated(lib_text, args.cell, pin, output)

    # the first slew and load of the tables, each edge given LONG_SETTLE_NS
    long = dataclasses.replace(found, settle_ns=LONG_SETTLE_NS, slews=found.slews[:1], loads=found.loads[:1])
    arc_sense = model.sense(found.functions[output], pin, found.inputs)
    # the fine ceiling through the whole run, so that the check does not share the characteriser's steps
    deck, windows = decks.arc(long, pin, output, arc_sense, long.slews, long.loads, vdd, decks.FINE_CEILING_PS)
    title, body = deck.split("\n", 1)
    output_text = run.launch_in_signoff(title, body, header, netlist, folder / "energy")
    figures = run.arc_figures(run.read(output_text, run.grid(decks.ARC_RESULTS, 1, 1)), arc_sense, long.slews,
                              long.loads, vdd, windows)
    group = library.arc(long, pin, output, figures, leakage)
    simulated = {edge: group[f"{edge}_power"][0][0] for edge in ("rise", "fall")}

    for edge, ratio in ratios(simulated, energy).items():
        print(f"long_{edge}_fj = {simulated[edge] * 1e3:g}")
        print(f"liberty_{edge}_fj = {energy[edge] * 1e3:g}")
        print(f"energy_{edge}_ratio = {ratio:g}")


if __name__ == "__main__":
    run.as_command(main, "energycheck")
