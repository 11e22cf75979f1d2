from pathlib import Path

import numpy as np

from timingstrip import spice
from timingstrip.characterize import CharacterizeError, datasheet, run

THRESHOLDS = "doc/hdr_thresholds.toml"
# written by the system deck: time and the line at the receiver's input
WAVES = "line.txt"
FIGURES = ("t_rise", "t_fall", "chain_rise_ns", "chain_fall_ns")


def crossing(time, values, level, rising, after):
    """First time after a given time at which values cross level upward (rising) or downward, by
    linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise CharacterizeError("the waveform needs matching time and value columns")
    above = values > level
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        if (values[k + 1] > values[k]) != rising:
            continue
        found = time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])
        if found > after:
            return float(found)
    sense = "rising" if rising else "falling"
    raise CharacterizeError(f"the line never crosses {level:g} V {sense} after {after:g} s")


def figures(measured, time, line, vm_rise_v, vm_fall_v):
    """The SHD's delay from the ramp to the receiver's thresholds on the line, and its ratio to the
    tapered chain's whole delay, from the deck's measures and the line's waveform."""
    result = {"vm_rise_v": vm_rise_v, "vm_fall_v": vm_fall_v}
    for edge, level, rising in (("rise", vm_rise_v, True), ("fall", vm_fall_v, False)):
        start = measured[f"t_{edge}"]
        delay = (crossing(time, line, level, rising, start) - start) * 1e9
        chain = measured[f"chain_{edge}_ns"]
        if not chain > 0:
            raise CharacterizeError(f"the chain's {edge} delay is {chain} ns")
        result[f"shd_to_vm_{edge}_ns"] = delay
        result[f"to_vm_ratio_{edge}"] = delay / chain
    return result


def corner_thresholds(path, corner, temp):
    """VM+ and VM- of a corner from the threshold file, which holds each corner at its own
    temperature only."""
    name, found = datasheet.thresholds(path)
    if corner not in found:
        raise CharacterizeError(f"{path}: no thresholds at {corner}")
    try:
        own = spice.Corner.parse(corner).temp
    except spice.SpiceError as error:
        raise CharacterizeError(str(error)) from None
    if own != temp:
        raise CharacterizeError(f"{path}: {corner} holds thresholds at {own:g} C, not at {temp:g} C")
    return name, found[corner]["vm_rise_v"], found[corner]["vm_fall_v"]


def read_waves(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacterizeError(f"{path}: cannot read the waveform ({error})") from None
    if data.shape[1] != 2:
        raise CharacterizeError(f"{path}: {data.shape[1]} columns, not time and the line")
    return data[:, 0], data[:, 1]


def main():
    # a post script has no header or netlist of its own, unlike a command bench
    corner, folder, temp = run.signoff_variables(corner=str, dir=Path, temp=float)
    _, vm_rise_v, vm_fall_v = corner_thresholds(THRESHOLDS, corner, temp)
    log = folder / "run.log"
    try:
        measured = spice.read(log.read_text(), expect=FIGURES)
    except (OSError, spice.SpiceError) as error:
        raise CharacterizeError(f"{log}: {error}") from None
    time, line = read_waves(folder / WAVES)
    for name, value in figures(measured, time, line, vm_rise_v, vm_fall_v).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    run.as_command(main, "thresholdtime")
