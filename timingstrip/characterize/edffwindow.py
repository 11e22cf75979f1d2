import argparse
import re
import sys
from pathlib import Path

from timingstrip import ROOT
from timingstrip.characterize import CharacterizeError
from timingstrip.characterize import liberty as reader

BENCH = ROOT / "benches" / "edff_detect.sp"
CELL = "edff_x1"
TIMES = ("t_cycle", "t_high", "t_window", "t_early", "t_next", "t_edge")
# a bench ramp of t_edge from rail to rail has a 20 % to 80 % slew of 0.6 t_edge
SLEW_SPAN = 0.6
UNITS = {"": 1.0, "n": 1.0, "p": 1e-3, "u": 1e3}
# the reader of ERR is another edff_x1 on the next CLK edge
READER = CELL


def bench_times(path=BENCH):
    """The bench's stated times in ns, by name; each must be a plain number."""
    path = Path(path)
    if not path.is_file():
        raise CharacterizeError(f"{path}: bench missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*([0-9.]+(?:e-?\d+)?)([npu]?)\s*", line.strip())
        if match and match.group(1) in TIMES:
            found[match.group(1)] = float(match.group(2)) * UNITS[match.group(3)]
    missing = [name for name in TIMES if name not in found]
    if missing:
        raise CharacterizeError(f"{path}: no plain .param for {', '.join(missing)}")
    return found


def largest(cell, pin, timing_type, related, slew):
    """The larger of one constraint's rise and fall entries at the table slew nearest slew."""
    found = [t for p in reader.groups(cell, "pin", pin) for t in reader.groups(p, "timing")
             if t["attributes"].get("timing_type") == timing_type and t["attributes"].get("related_pin") == related]
    if len(found) != 1:
        raise CharacterizeError(f"{cell['name']}: {len(found)} {timing_type} groups of {pin} on {related}")
    values = []
    for kind in ("rise_constraint", "fall_constraint"):
        (index,), (row,) = reader.table(found[0], kind)
        values.append(row[min(range(len(index)), key=lambda i: (abs(index[i] - slew), i))])
    return max(values)


def slowest(cell, output, related, slew):
    """The largest delay of one arc, either edge, at the table slew nearest slew and any load."""
    found = [t for p in reader.groups(cell, "pin", output) for t in reader.groups(p, "timing")
             if t["attributes"].get("related_pin") == related]
    if len(found) != 1:
        raise CharacterizeError(f"{cell['name']}: {len(found)} arcs from {related} to {output}")
    values = []
    for kind in ("cell_rise", "cell_fall"):
        (slews, _), rows = reader.table(found[0], kind)
        values += rows[min(range(len(slews)), key=lambda i: (abs(slews[i] - slew), i))]
    return max(values)


def margins(times, cell):
    """(case, what is compared, margin in ns) for every data edge of the bench and the ERR
    read-out; a margin at or below zero puts a case inside a metastable window."""
    period, high, window = times["t_cycle"], times["t_high"], times["t_window"]
    slew = SLEW_SPAN * times["t_edge"]
    setup = largest(cell, "D", "setup_rising", "CLK", slew)
    hold = largest(cell, "D", "hold_rising", "CLK", slew)
    shadow_setup = largest(cell, "D", "setup_falling", "CLKS", slew)
    shadow_hold = largest(cell, "D", "hold_falling", "CLKS", slew)
    err_settle = max(slowest(cell, "ERR", "D", slew), slowest(cell, "ERR", "CLKS", slew))
    low = period - high
    return [
        ("early", "before CLK rises, less the setup on CLK", times["t_early"] - setup),
        ("early", "after the last CLKS fall, less the hold on CLKS", low - window - times["t_early"] - shadow_hold),
        ("window start", "after CLK rises, less the hold on CLK", window / 2 - hold),
        ("window start", "before CLKS falls, less the setup on CLKS", high + window / 2 - shadow_setup),
        ("window end", "before CLKS falls, less the setup on CLKS", window / 2 - shadow_setup),
        ("window end", "before the next CLK rise, less the setup on CLK", low - window / 2 - setup),
        ("next data", "after CLKS falls, less the hold on CLKS", times["t_next"] - shadow_hold),
        ("next data", "before the next CLK rise, less the setup on CLK", low - window - times["t_next"] - setup),
        ("read-out", "CLK low time less W, ERR's slowest delay and the reader's setup on CLK",
         low - window - err_settle - setup),
    ]


def check(library_paths, bench=BENCH):
    """Margins at every library's corner; returns (corner, case, what, margin) rows and the failures."""
    times = bench_times(bench)
    rows = []
    for path in library_paths:
        library = reader.read(path)
        cells = reader.groups(library, "cell", CELL)
        if len(cells) != 1:
            raise CharacterizeError(f"{path}: {len(cells)} cells named {CELL}")
        corner = reader.groups(library, "operating_conditions")[0]["name"]
        rows += [(corner,) + row for row in margins(times, cells[0])]
    return rows, [row for row in rows if row[3] <= 0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edffwindow")
    parser.add_argument("--bench", default=str(BENCH))
    parser.add_argument("libs", nargs="+")
    args = parser.parse_args(argv)
    try:
        rows, failed = check(args.libs, args.bench)
    except CharacterizeError as error:
        print(f"edffwindow: {error}", file=sys.stderr)
        return 1
    for corner, case, what, margin in rows:
        print(f"{corner}  {case}: {what}: {margin:.3f} ns")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
