import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from timingstrip import ROOT

KIT = "sky130A"
MODELS = "libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TIMEOUT = 900

# a figure line is a name, "=" and a number, then whatever meas adds (targ=, at=)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]#@+-]*)\s*=(.*)$")
MEASURE_ERROR = re.compile(r"^\s*Error:\s*measure\s+(\S+)")
MEASURE_FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*\bfailed\b", re.IGNORECASE)
TROUBLE = re.compile(r"Error|error:|Fatal|could not find a valid modelname|aborted")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    @property
    def name(self):
        temp = f"n{-self.temp:02.0f}" if self.temp < 0 else f"{self.temp:03.0f}"
        return f"{self.process}_{temp}C_{self.vdd:.2f}".replace(".", "v")

    @classmethod
    def parse(cls, name):
        match = re.fullmatch(r"([a-z]{2})_(n?)(\d+)C_(\d+)v(\d+)", name)
        if not match:
            raise SpiceError(f"cannot read corner name {name!r}")
        process, minus, temp, volts, hundredths = match.groups()
        return cls(process, float(f"{volts}.{hundredths}"), -float(temp) if minus else float(temp))


def ci_corners(path=ROOT / "signoff" / "timingstrip.limits.toml"):
    """The CI corners of the locked limits, by name."""
    try:
        entries = tomllib.loads(Path(path).read_text())["corner"]
        found = {e["name"]: Corner(e["process"], float(e["vdd"]), float(e["temp"])) for e in entries}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: cannot read the corners ({error})") from None
    for name, corner in found.items():
        if corner.name != name:
            raise SpiceError(f"{path}: corner {name} is {corner}")
    return found


CORNERS = ci_corners()


def corner(name):
    """A CI corner by name, or any other that its name describes."""
    return CORNERS[name] if name in CORNERS else Corner.parse(name)


def schematic(cell):
    return ROOT / "cells" / f"{cell}.spice"


def kit_file(relative):
    """A file of the kit under $PDK_ROOT, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / KIT / relative
    if not path.is_file():
        raise SpiceError(f"{path}: missing from the kit")
    return path


def models():
    return kit_file(MODELS)


def header(corner, cells=(), params=None, seed=1):
    if corner.process not in PROCESSES:
        raise SpiceError(f"no process corner {corner.process!r} in the model library")
    if not (math.isfinite(corner.vdd) and corner.vdd > 0 and math.isfinite(corner.temp)):
        raise SpiceError(f"corner {corner!r} is out of range")

    lines = [
        f'.lib "{models()}" {corner.process}',
        f".param vdd={corner.vdd:g}",
        f".temp {corner.temp:g}",
        f".options num_threads=1 seed={int(seed)}",
    ]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value}")
    for cell in cells:
        path = Path(cell).resolve()
        if not path.is_file():
            raise SpiceError(f"{cell}: netlist missing")
        lines.append(f'.include "{path}"')
    return lines


def compose(deck, corner, cells=(), params=None, seed=1):
    lines = deck.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise SpiceError("the deck has no title line")

    for number, line in enumerate(lines[1:], 2):
        if re.match(r"\s*\.(lib|include|inc)\b", line, re.IGNORECASE):
            raise SpiceError(f"deck line {number}: models and cells come from the runner: {line.strip()}")

    written = ["* header written by timingstrip.spice"] + header(corner, cells, params, seed)
    return "\n".join([lines[0]] + written + lines[1:]) + "\n"


def read(text, expect=(), repeated=()):
    """Figures of one ngspice run by name; a name in repeated may be printed more than once and maps to a list."""
    expect = set(expect)
    repeated = set(repeated)
    lines = text.splitlines()

    # errors first, so that a figure spoilt by one reports the cause
    trouble = []
    for number, line in enumerate(lines, 1):
        match = MEASURE_ERROR.match(line) or MEASURE_FAILED.match(line)
        if match:
            # a failed measure voids the run only if its figure is wanted
            if match.group(1) in expect:
                trouble.append(f"output line {number}: measure {match.group(1)} failed: {line.strip()}")
        elif TROUBLE.search(line):
            trouble.append(f"output line {number}: {line.strip()}")
    if trouble:
        raise SpiceError("\n".join(trouble[:8]))

    figures = {}
    for number, line in enumerate(lines, 1):
        where = f"output line {number}"
        match = FIGURE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        words = rest.split()
        try:
            value = float(words[0])
        except (IndexError, ValueError):
            raise SpiceError(f"{where}: figure {name} is not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{where}: figure {name} is {words[0]}")
        if name in repeated:
            figures.setdefault(name, []).append(value)
        elif name in figures:
            raise SpiceError(f"{where}: figure {name} printed more than once")
        else:
            figures[name] = value

    missing = sorted(expect - set(figures))
    if missing:
        raise SpiceError(f"figures missing from the output: {', '.join(missing)}")
    return figures


def run(deck, corner, folder, cells=(), expect=(), params=None, seed=1, timeout=TIMEOUT, repeated=()):
    return read(execute(deck, corner, folder, cells, params, seed, timeout), expect, repeated)


def execute(deck, corner, folder, cells=(), params=None, seed=1, timeout=TIMEOUT):
    """ngspice's output of one deck with the project's header, run in its own empty folder."""
    return launch(compose(deck, corner, cells, params, seed), folder, timeout)


def launch(text, folder, timeout=TIMEOUT):
    """ngspice's output of a whole deck, run in its own empty folder; a non-zero exit is an error."""
    program = shutil.which("ngspice")
    if not program:
        raise SpiceError("ngspice is not on PATH")

    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise SpiceError(f"{folder}: run folder is not empty")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)

    # the kit's spinit also sets ng_nomodcheck, which is left out because it hides
    # BSIM4 parameter errors such as a negative Pclm in a narrow pfet bin
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")

    # HOME points at the run folder so that no user .spiceinit is read
    env = dict(os.environ, HOME=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([program, "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                              text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice ran past {timeout} s") from None

    output = done.stdout + "\n" + done.stderr
    (folder / "ngspice.log").write_text(output)
    if done.returncode != 0:
        lines = output.strip().splitlines()
        cause = [line.strip() for line in lines if TROUBLE.search(line)] or lines[-5:]
        raise SpiceError(f"{folder}: ngspice exit {done.returncode}\n" + "\n".join(cause[:8]))
    return output
