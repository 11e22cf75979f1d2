import argparse
import sys
from pathlib import Path

from timingstrip import spice
from timingstrip.characterize import CharacterizeError

RUN = Path("build/signoff/timingstrip/faults/edff_slow_shadow/run")
BENCH = "edff_detect"
FIGURE = "err_window_end"
# the slow shadow must still detect at the typical corner and miss at the slow one
PASSES = "tt_027C_1v80"
FAILS = "ss_125C_1v60"


def figure(run, bench, name, corner):
    """One figure that a bench printed at one corner of a signoff run."""
    path = Path(run) / "spec" / bench / corner / "run.log"
    try:
        return spice.read(path.read_text(), expect=[name])[name]
    except (OSError, spice.SpiceError) as error:
        raise CharacterizeError(f"{path}: {error}") from None


def verdicts(run, bench=BENCH, name=FIGURE, passes=PASSES, fails=FAILS):
    """(corner, value, what it must be, met) for the corner that must detect and the one that must not."""
    rows = []
    for corner, wanted in ((passes, 1.0), (fails, 0.0)):
        value = figure(run, bench, name, corner)
        if value not in (0.0, 1.0):
            raise CharacterizeError(f"{bench}.{name} at {corner} is {value}, not 0 or 1")
        rows.append((corner, value, wanted, value == wanted))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="faultrun")
    parser.add_argument("run", nargs="?", default=str(RUN))
    args = parser.parse_args(argv)
    try:
        rows = verdicts(args.run)
    except CharacterizeError as error:
        print(f"faultrun: {error}", file=sys.stderr)
        return 1
    for corner, value, wanted, met in rows:
        print(f"{BENCH}.{FIGURE} at {corner}: {value:g}, must be {wanted:g}: {'met' if met else 'NOT MET'}")
    return 0 if all(met for *_, met in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
