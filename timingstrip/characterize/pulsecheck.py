from timingstrip.characterize import CharacterizeError, decks, liberty, model, run

# a pulse this much shorter than min_pulse_width must give no full output pulse, or reach its
# trailing edge before the cell has nulled the gate that the leading edge drove
SHORT = 0.7


def widths(lib_text, cell, pin):
    """(slew, high width, low width) at the smallest slew of the pin's min_pulse_width tables."""
    timing = liberty.pin_timing(liberty.parse(lib_text), cell, pin, "min_pulse_width")
    values = {}
    for kind in ("rise_constraint", "fall_constraint"):
        (index,), rows = liberty.table(timing, kind)
        values[kind] = (index[0], rows[0][0])
    if values["rise_constraint"][0] != values["fall_constraint"][0]:
        raise CharacterizeError(f"{cell} pin {pin}: the high and low tables start at different slews")
    return values["rise_constraint"][0], values["rise_constraint"][1], values["fall_constraint"][1]


def main(argv=None):
    args, found, (_, vdd, header, netlist, folder), lib_text = run.command_bench(
        "python -m timingstrip.characterize.pulsecheck", argv)
    functions = found.functions
    if not found.pulse:
        raise CharacterizeError(f"{args.cell} states no min_pulse_width")

    for pin in found.pulse:
        output = found.outputs[0]
        arc_sense = model.sense(functions[output], pin, found.inputs)
        slew, high, low = widths(lib_text, args.cell, pin)
        for edge, width in (("high", high), ("low", low)):
            nulled = found.nulled.get(edge)
            body = decks.pulse_check(found, pin, output, arc_sense, edge, slew, (width, SHORT * width),
                                     found.loads, vdd, nulled)
            output_text = run.launch_in_signoff(f"pulse width check of {args.cell} {pin} {edge}", body, header,
                                                netlist, folder / f"pulse_{pin}_{edge}")
            names = [f"full_{edge}"] + ([f"nulled_{edge}"] if nulled else [])
            result = run.read(output_text, run.grid(names, 2, 1))
            good = [all(result[(name, k, 0)] == 1 for name in names) for k in (0, 1)]
            print(f"{pin.lower()}_{edge}_width_ns = {width:g}")
            print(f"{pin.lower()}_{edge}_works = {int(good[0])}")
            print(f"{pin.lower()}_{edge}_disturbed = {int(not good[1])}")


if __name__ == "__main__":
    run.as_command(main, "pulsecheck")
