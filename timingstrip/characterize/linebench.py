import argparse
import sys
from pathlib import Path

import numpy as np

from timingstrip import spice
from timingstrip.characterize import CharacterizeError, run
from timingstrip.characterize import liberty as reader
from timingstrip.characterize.thresholdtime import crossing

LAUNCHES = 5
STAGES = 4
RING_STAGES = 5
CHAINS = {"shd": "s", "kit": "k"}
# shd_buf_x8's nulling is complete once its final gates are back past this share of their swing
NULLED = 0.9


def read_columns(path, names):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacterizeError(f"{path}: cannot read the waveforms ({error})") from None
    if not header or data.shape[1] != len(header):
        raise CharacterizeError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise CharacterizeError(f"{path}: time does not rise through the file")
    columns = {name: data[:, k] for k, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise CharacterizeError(f"{path}: no column {', '.join(missing)}")
    return columns


def crossings(time, values, level, rising, after=-np.inf):
    """Every crossing of level in one sense after a given time, by linear interpolation."""
    found = []
    while True:
        try:
            at = crossing(time, values, level, rising, after)
        except CharacterizeError:
            return found
        found.append(at)
        after = at


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise CharacterizeError(f"integral from {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


def slew(time, values, vdd, rising, after):
    """20 % to 80 % time of the first edge of one sense after a given time."""
    low, high = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    start = crossing(time, values, low, rising, after)
    return crossing(time, values, high, rising, start) - start


def chain_figures(columns, vdd):
    """Delays, spreads, line capacitances and stage energies of both chains over five launches."""
    time = columns["time"]
    half = vdd / 2
    launches = {edge: crossings(time, columns["v(in)"], half, edge == "rise") for edge in ("rise", "fall")}
    for edge, found in launches.items():
        if len(found) < LAUNCHES:
            raise CharacterizeError(f"the ramp gives {len(found)} {edge} launches, not {LAUNCHES}")
    figures = {}

    # arrival at every stage boundary, launch by launch
    arrivals = {}
    for chain, prefix in CHAINS.items():
        for edge, starts in launches.items():
            rows = []
            for start in starts[:LAUNCHES]:
                row, after = [], start
                for stage in range(STAGES + 1):
                    after = crossing(time, columns[f"v({prefix}{stage})"], half, edge == "rise", after)
                    row.append(after)
                rows.append([start] + row)
            arrivals[chain, edge] = rows

    # delays of the first launch, from the cold operating point, and the spread of all five
    for chain, prefix in CHAINS.items():
        for edge in ("rise", "fall"):
            rows = arrivals[chain, edge]
            first = rows[0]
            figures[f"{chain}_input_slew_{edge}_ns"] = slew(time, columns[f"v({prefix}0)"], vdd, edge == "rise",
                                                             first[0]) * 1e9
            for stage in range(1, STAGES + 1):
                figures[f"{chain}_stage{stage}_{edge}_ns"] = (first[stage + 1] - first[stage]) * 1e9
            if chain == "shd":
                # the line between each SHD and its HDR splits a stage into its two cells
                for stage in range(1, STAGES + 1):
                    line = crossing(time, columns[f"v(xs{stage}.line)"], half, edge == "rise", first[stage])
                    figures[f"shd_driver{stage}_{edge}_ns"] = (line - first[stage]) * 1e9
                    figures[f"shd_receiver{stage}_{edge}_ns"] = (first[stage + 1] - line) * 1e9
            wholes = [(row[-1] - row[0]) * 1e9 for row in rows]
            figures[f"{chain}_whole_{edge}_ns"] = wholes[0]
            figures[f"{chain}_spread_{edge}_ps"] = (max(wholes) - min(wholes)) * 1e3
            figures[f"{chain}_spread_{edge}_pct"] = (max(wholes) - min(wholes)) / min(wholes) * 100
    for edge in ("rise", "fall"):
        figures[f"ratio_{edge}"] = figures[f"shd_whole_{edge}_ns"] / figures[f"kit_whole_{edge}_ns"]

    # each line's charge over the first rising launch, and each stage's energy from its own supply
    rise, fall, next_rise = launches["rise"][0], launches["fall"][0], launches["rise"][1]
    lines = {}
    for chain, prefix in CHAINS.items():
        totals = {"rise": 0.0, "fall": 0.0}
        for stage in range(1, STAGES + 1):
            charge = integral(time, columns[f"i(v.x{prefix}{stage}.vline)"], rise, fall)
            lines[chain, stage] = charge / vdd * 1e15
            figures[f"{chain}_line{stage}_ff"] = lines[chain, stage]
            supply = columns[f"i(v{prefix}{stage})"]
            for edge, start, stop in (("rise", rise, fall), ("fall", fall, next_rise)):
                energy = -integral(time, supply, start, stop) * vdd
                if edge == "rise":
                    energy -= charge * vdd
                figures[f"{chain}_energy{stage}_{edge}_fj"] = energy * 1e15
                totals[edge] += energy * 1e15
        for edge, total in totals.items():
            figures[f"{chain}_energy_{edge}_fj"] = total
    for edge in ("rise", "fall"):
        figures[f"energy_ratio_{edge}"] = figures[f"shd_energy_{edge}_fj"] / figures[f"kit_energy_{edge}_fj"]
    figures["line_min_ff"] = min(lines.values())
    figures["line_max_ff"] = max(lines.values())
    figures["line_mismatch_ff"] = max(abs(lines["shd", s] - lines["kit", s]) for s in range(1, STAGES + 1))
    return figures


def _high_low(time, values, half, after):
    """Shortest high and low times of a signal after a given time, each between two of its edges."""
    rises = crossings(time, values, half, True, after)
    falls = crossings(time, values, half, False, after)
    highs = [min(f for f in falls if f > r) - r for r in rises if any(f > r for f in falls)]
    lows = [min(r for r in rises if r > f) - f for f in falls if any(r > f for r in rises)]
    if not highs or not lows:
        raise CharacterizeError("a ring input has no whole high and low time after the ring starts")
    return min(highs), min(lows)


def nulling_margin(time, a, gate_high, gate_low, vdd, after):
    """Least time from a final gate being back past its nulled level to the next edge of A: b1
    back above 90 % of VDD after A rises, b2 back below 10 % after A falls."""
    half = vdd / 2
    margins = []
    for rising, gate, level in ((True, gate_high, NULLED * vdd), (False, gate_low, (1 - NULLED) * vdd)):
        for edge in crossings(time, a, half, rising, after):
            following = crossings(time, a, half, not rising, edge)
            if not following:
                continue
            try:
                back = crossing(time, gate, level, rising, edge)
            except CharacterizeError:
                raise CharacterizeError(f"a final gate never returns past {level:.3f} V after A's edge at "
                                        f"{edge:g} s") from None
            margins.append(following[0] - back)
    if not margins:
        raise CharacterizeError("A has no edge followed by another after the ring starts")
    return min(margins)


def pulse_widths(library, cell="shd_buf_x8", pin="A"):
    """The largest high and low min_pulse_width in ns of a pin over its tables' slews."""
    timing = reader.pin_timing(library, cell, pin, "min_pulse_width")
    widths = []
    for kind in ("rise_constraint", "fall_constraint"):
        _, rows = reader.table(timing, kind)
        widths.append(max(max(row) for row in rows))
    return tuple(widths)


def ring_figures(columns, vdd, widths=None):
    """Periods of both rings, the high and low time at every SHD and buf_16 input, the nulling
    margin of every SHD and the nand2's delays, from the second cycle on; widths holds the SHD's
    high and low min_pulse_width in ns, against which the high and low times are set."""
    time = columns["time"]
    half = vdd / 2
    figures = {}
    for name, output, first in (("", "v(ring)", "r"), ("_kit", "v(ring_kit)", "k")):
        edges = crossings(time, columns[output], half, True)
        if len(edges) < 3:
            raise CharacterizeError(f"{output} rises {len(edges)} times, too few for a period")
        figures[f"first_period{name}_ns"] = (edges[1] - edges[0]) * 1e9
        figures[f"period{name}_ns"] = (edges[2] - edges[1]) * 1e9
        settled = edges[1]

        # every stage input: the nand2's output, then the outputs of all but the last stage
        highs, lows = [], []
        for stage in range(RING_STAGES):
            high, low = _high_low(time, columns[f"v({first}{stage})"], half, settled)
            highs.append(high)
            lows.append(low)
        figures[f"high_min{name}_ns"] = min(highs) * 1e9
        figures[f"low_min{name}_ns"] = min(lows) * 1e9

        # the nand2 from its B, the last stage's output, in the second cycle
        feedback, nand = columns[f"v({first}{RING_STAGES})"], columns[f"v({first}0)"]
        up = crossing(time, feedback, half, True, edges[1])
        down = crossing(time, feedback, half, False, up)
        figures[f"nand_fall{name}_ns"] = (crossing(time, nand, half, False, up) - up) * 1e9
        figures[f"nand_rise{name}_ns"] = (crossing(time, nand, half, True, down) - down) * 1e9

        if not name:
            margins = [nulling_margin(time, columns[f"v(r{stage - 1})"], columns[f"v(xr{stage}.xshd.b1)"],
                                      columns[f"v(xr{stage}.xshd.b2)"], vdd, settled)
                       for stage in range(1, RING_STAGES + 1)]
            figures["null_margin_ns"] = min(margins) * 1e9
    if widths:
        figures["high_margin_ns"] = figures["high_min_ns"] - widths[0]
        figures["low_margin_ns"] = figures["low_min_ns"] - widths[1]
    figures["period_ratio"] = figures["period_ns"] / figures["period_kit_ns"]
    return figures


def chain_columns():
    names = ["time", "v(in)"]
    for prefix in CHAINS.values():
        names += [f"v({prefix}{stage})" for stage in range(STAGES + 1)]
        names += [f"i(v{prefix}{stage})" for stage in range(1, STAGES + 1)]
        names += [f"i(v.x{prefix}{stage}.vline)" for stage in range(1, STAGES + 1)]
    names += [f"v(xs{stage}.line)" for stage in range(1, STAGES + 1)]
    return names


def ring_columns():
    names = ["time", "v(ring)", "v(ring_kit)"]
    for first in ("r", "k"):
        names += [f"v({first}{stage})" for stage in range(RING_STAGES + 1)]
    for stage in range(1, RING_STAGES + 1):
        names += [f"v(xr{stage}.xshd.b1)", f"v(xr{stage}.xshd.b2)"]
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="linebench")
    parser.add_argument("bench", choices=("chain", "ring"))
    parser.add_argument("--lib", default="build/lib/timingstrip__{corner}.lib")
    args = parser.parse_args(argv)
    corner, vdd, folder = run.signoff_variables(corner=str, vdd=float, dir=Path)
    if args.bench == "chain":
        found = chain_figures(read_columns(folder / "chain.txt", chain_columns()), vdd)
    else:
        # the corner's own Liberty, characterised at its own temperature, serves every temperature
        widths = pulse_widths(reader.parse(run.built_liberty(args.lib, corner)))
        found = ring_figures(read_columns(folder / "ring.txt", ring_columns()), vdd, widths)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run.as_command(lambda: main(sys.argv[1:]), "linebench")


# tables of the line-load figures for doc/lineload_x1.rst, from a signoff run's spec folder
TABLES = (
    ("lineload", "run.log", "capacitance of one lineload_x1 (fF)", [
        ("small-signal at 10 % of VDD", "cap_10_ff"), ("small-signal at 50 %", "cap_50_ff"),
        ("small-signal at 90 %", "cap_90_ff"), ("charge over 10 to 90 %, 40 ns ramp", "charge_slow_ff"),
        ("charge, rising line behind shd_buf_x8, over the ramp's", "charge_ratio_rise"),
        ("charge, falling line, over the ramp's", "charge_ratio_fall")]),
    ("chain", "post.log", "chains of four stages (ns, fF, fJ)", [
        ("SHD chain, whole delay, rising", "shd_whole_rise_ns"), ("SHD chain, whole delay, falling", "shd_whole_fall_ns"),
        ("buf_16 chain, whole delay, rising", "kit_whole_rise_ns"),
        ("buf_16 chain, whole delay, falling", "kit_whole_fall_ns"),
        ("ratio, rising", "ratio_rise"), ("ratio, falling", "ratio_fall"),
        ("SHD stage 2, rising", "shd_stage2_rise_ns"), ("SHD stage 2, falling", "shd_stage2_fall_ns"),
        ("of which shd_buf_x8 to the line, rising", "shd_driver2_rise_ns"),
        ("of which shd_buf_x8 to the line, falling", "shd_driver2_fall_ns"),
        ("buf_16 stage 2, rising", "kit_stage2_rise_ns"), ("buf_16 stage 2, falling", "kit_stage2_fall_ns"),
        ("spread of five launches, SHD rising (%)", "shd_spread_rise_pct"),
        ("spread of five launches, SHD falling (%)", "shd_spread_fall_pct"),
        ("least line (fF)", "line_min_ff"), ("greatest line (fF)", "line_max_ff"),
        ("largest SHD and buf_16 line difference (fF)", "line_mismatch_ff"),
        ("SHD stage 2 energy, rising (fJ)", "shd_energy2_rise_fj"),
        ("SHD stage 2 energy, falling (fJ)", "shd_energy2_fall_fj"),
        ("buf_16 stage 2 energy, rising (fJ)", "kit_energy2_rise_fj"),
        ("buf_16 stage 2 energy, falling (fJ)", "kit_energy2_fall_fj")]),
    ("ring", "post.log", "rings of five stages (ns)", [
        ("SHD ring period", "period_ns"), ("SHD ring first period after EN", "first_period_ns"),
        ("buf_16 ring period", "period_kit_ns"), ("ratio", "period_ratio"),
        ("least high time at an SHD input", "high_min_ns"), ("least low time at an SHD input", "low_min_ns"),
        ("least high time less min_pulse_width", "high_margin_ns"),
        ("least low time less min_pulse_width", "low_margin_ns"),
        ("least nulling margin", "null_margin_ns"),
        ("least high time at a buf_16 input", "high_min_kit_ns"),
        ("least low time at a buf_16 input", "low_min_kit_ns")]),
)


def run_folders(spec, bench):
    """(corner, temperature, folder) of each run of a bench, in corner and temperature order."""
    found = []
    for folder in sorted((Path(spec) / bench).glob("*_temp_*")):
        corner, _, temp = folder.name.rpartition("_temp_")
        try:
            found.append((corner, float(temp), folder))
        except ValueError:
            raise CharacterizeError(f"{folder}: cannot read the temperature") from None
    if not found:
        raise CharacterizeError(f"{spec}/{bench}: no run at any temperature")
    order = {name: k for k, name in enumerate(spice.CORNERS)}
    return sorted(found, key=lambda item: (order.get(item[0], len(order)), item[0], item[1]))


def tables(spec, made_by, generator):
    lines = [f".. generated by {generator}; do not edit", "",
             f"The figures below are read from the bench runs of {made_by}, on the extracted netlists.", ""]
    for bench, log, title, rows in TABLES:
        runs = run_folders(spec, bench)
        figures = []
        for corner, temp, folder in runs:
            try:
                figures.append(spice.read((folder / log).read_text(), expect=[name for _, name in rows]))
            except (OSError, spice.SpiceError) as error:
                raise CharacterizeError(f"{folder / log}: {error}") from None
        lines += [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - figure"]
        lines += [f"     - {corner} at {temp:g} C" for corner, temp, _ in runs]
        for label, name in rows:
            lines.append(f"   * - {label}")
            lines += [f"     - {found[name]:#.4g}" for found in figures]
        lines.append("")
    return "\n".join(lines)
