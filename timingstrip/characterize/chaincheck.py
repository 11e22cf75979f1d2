import argparse
import bisect
import functools
import sys
from pathlib import Path

from timingstrip import spice
from timingstrip.characterize import CharacterizeError
from timingstrip.characterize import liberty as reader
from timingstrip.characterize.linebench import RING_STAGES, STAGES

KIT_LIBERTY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_BUFFER = "sky130_fd_sc_hd__buf_16"
RUN = "build/signoff/timingstrip/spec"
WHERE = "tt_027C_1v80_temp_27"
OWN_LIBERTY = "build/lib/timingstrip__tt_027C_1v80.lib"
# a factor of 2 is 50 % or 100 % off, and the SHD chain's rising and falling delays differ by
# about 29 %, so these bounds catch either
LIBERTY_TOLERANCE = 0.10
RING_TOLERANCE = 0.05
EDGES = ("rise", "fall")


def _between(axis, value):
    """Index of the lower of the two axis points that bracket value, the end pair outside the axis."""
    if len(axis) < 2:
        raise CharacterizeError(f"an axis of {len(axis)} points cannot be interpolated")
    return min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)


def lookup(index, values, slew, load):
    """A two-axis Liberty table at (slew, load), linear in each axis and extended past its ends."""
    if len(index) != 2:
        raise CharacterizeError("a delay table needs a slew and a load axis")
    slews, loads = index
    i, j = _between(slews, slew), _between(loads, load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def timing(library, cell, output):
    """The one timing group of a single-input cell's output."""
    return reader.pin_timing(library, cell, output)


def capacitance(library, cell, pin):
    cells = reader.groups(library, "cell", cell)
    pins = [p for c in cells for p in reader.groups(c, "pin", pin)]
    if len(pins) != 1 or "capacitance" not in pins[0]["attributes"]:
        raise CharacterizeError(f"{cell}/{pin} has no capacitance")
    try:
        return float(pins[0]["attributes"]["capacitance"])
    except ValueError:
        raise CharacterizeError(f"{cell}/{pin} capacitance is not a number") from None


def step(group, edge, slew, load):
    """Delay and output slew in ns of a positive-unate arc on one edge."""
    delay = lookup(*reader.table(group, f"cell_{edge}"), slew, load)
    out = lookup(*reader.table(group, f"{edge}_transition"), slew, load)
    return delay, out


def predicted(own, kit, lines_pf, slews_ns):
    """Sum of Liberty delays in ns over the four stages of each chain and edge, each stage at the
    Liberty's output slew of the stage before it; lines_pf holds each chain's four line
    capacitances with the receiver's pin, slews_ns each chain's input slew by edge."""
    shd, hdr = timing(own, "shd_buf_x8", "Y"), timing(own, "hdr_rcv_x2", "Y")
    buffer = timing(kit, KIT_BUFFER, "X")
    shd_input = capacitance(own, "shd_buf_x8", "A")
    found = {}
    for edge in ("rise", "fall"):
        for chain in ("shd", "kit"):
            if len(lines_pf[chain]) != STAGES:
                raise CharacterizeError(f"{chain} chain has {len(lines_pf[chain])} lines, not {STAGES}")
            slew, total = slews_ns[chain][edge], 0.0
            for line in lines_pf[chain]:
                if chain == "shd":
                    delay, slew = step(shd, edge, slew, line)
                    total += delay
                    delay, slew = step(hdr, edge, slew, shd_input)
                else:
                    delay, slew = step(buffer, edge, slew, line)
                total += delay
            found[f"{chain}_{edge}"] = total
    return found


@functools.cache
def kit_library():
    """The kit's tt Liberty, parsed once per process; callers only read it."""
    return reader.read(spice.kit_file(KIT_LIBERTY))


def run_figures(run, bench, where):
    """Every figure that a bench's post script printed in one run folder of signoff."""
    path = Path(run) / bench / where / "post.log"
    try:
        return spice.read(path.read_text())
    except (OSError, spice.SpiceError) as error:
        raise CharacterizeError(f"{path}: {error}") from None


def _get(figures, name):
    if name not in figures:
        raise CharacterizeError(f"no figure {name}")
    return figures[name]


def ring_expected(chain, ring, kit=False):
    """A ring's period from the chain: each of its stages at the mean rising and falling delay of
    the chain's second to fourth stages, which are driven as the ring's are, and the nand2 once
    on each edge."""
    prefix, suffix = ("kit", "_kit") if kit else ("shd", "")
    stage = sum(_get(chain, f"{prefix}_stage{s}_{e}_ns") for s in range(2, STAGES + 1) for e in EDGES) / (STAGES - 1)
    return RING_STAGES * stage + _get(ring, f"nand_rise{suffix}_ns") + _get(ring, f"nand_fall{suffix}_ns")


def liberty_expected(chain, own, kit):
    """predicted() at the chain's own line capacitances and input slews."""
    lines = {c: [_get(chain, f"{c}_line{s}_ff") / 1000 for s in range(1, STAGES + 1)] for c in ("shd", "kit")}
    slews = {c: {e: _get(chain, f"{c}_input_slew_{e}_ns") for e in EDGES} for c in ("shd", "kit")}
    return predicted(own, kit, lines, slews)


def comparisons(chain, ring, own, kit):
    """(name, simulated, expected, tolerance) of each comparison; a tolerance of None is printed
    only. The kit chain is printed and not judged, because the kit's Liberty of buf_16 is slower
    than the extracted netlist that the bench runs (kitpoint runs one of its grid points)."""
    found = [("ring period, shd", _get(ring, "period_ns"), ring_expected(chain, ring), RING_TOLERANCE),
             ("ring period, kit", _get(ring, "period_kit_ns"), ring_expected(chain, ring, kit=True), RING_TOLERANCE)]
    expected = liberty_expected(chain, own, kit)
    for prefix in ("shd", "kit"):
        for edge in EDGES:
            simulated = sum(_get(chain, f"{prefix}_stage{s}_{edge}_ns") for s in range(1, STAGES + 1))
            found.append((f"chain {edge}, {prefix}", simulated, expected[f"{prefix}_{edge}"],
                          LIBERTY_TOLERANCE if prefix == "shd" else None))
    return found


def met(simulated, expected, tolerance):
    if not expected > 0:
        raise CharacterizeError(f"expected value {expected} is not positive")
    return tolerance is None or abs(simulated / expected - 1) <= tolerance


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chaincheck")
    parser.add_argument("--run", default=RUN)
    parser.add_argument("--where", default=WHERE)
    parser.add_argument("--lib", default=OWN_LIBERTY)
    args = parser.parse_args(argv)
    try:
        found = comparisons(run_figures(args.run, "chain", args.where), run_figures(args.run, "ring", args.where),
                            reader.read(args.lib), kit_library())
        verdicts = [(name, s, e, tol, met(s, e, tol)) for name, s, e, tol in found]
    except (CharacterizeError, spice.SpiceError) as error:
        print(f"chaincheck: {error}", file=sys.stderr)
        return 1
    for name, simulated, expected, tolerance, ok in verdicts:
        bound = f"within {tolerance:.0%}" if tolerance is not None else "printed only"
        print(f"{name}: {simulated:.4f} ns simulated, {expected:.4f} ns expected, "
              f"ratio {simulated / expected:.3f}, {bound}: {'met' if ok else 'NOT MET'}")
    return 0 if all(ok for *_, ok in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
