import json
import math
import tomllib
from pathlib import Path

from timingstrip import netlist, shd_study, spice
from timingstrip.characterize import CharacterizeError
from timingstrip.characterize.liberty import groups, table

RECEIVER = "hdr_rcv_x2"
FLOP = "edff_x1"
SYSTEM = ("shd_buf_x8", RECEIVER)
# total transistor widths in um and the ratios printed in section III of the reference
REFERENCE_WIDTHS = (("six-stage tapered buffer", 4400, 2.3), ("seven-stage tapered buffer", 6100, 3.2),
                    ("SHD and HDR system", 1900, None))
THRESHOLD_FIGURES = ("vm_rise_v", "vm_fall_v", "delay_rise_ns", "delay_fall_ns")
# where each threshold figure is printed: hdr_dc at the corner's own temperature, and hdr_slow
RUN_FIGURES = {"hdr_dc": {"vm_rise_v": "vm_rise_v", "vm_fall_v": "vm_fall_v"},
               "hdr_slow": {"delay_rise_ns": "from_vm_rise_ns", "delay_fall_ns": "from_vm_fall_ns"}}


def _corner(library):
    conditions = groups(library, "operating_conditions")
    if len(conditions) != 1:
        raise CharacterizeError(f"{library['name']}: {len(conditions)} operating conditions")
    return conditions[0]["name"]


def _list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def _entry(index, values, slew, load):
    i = index[0].index(slew)
    j = index[1].index(load)
    return values[i][j]


def summary(name, libraries, load_pf):
    """Rows of one cell's main figures, a column per corner."""
    corners = [_corner(lib) for lib in libraries]
    cells = [groups(lib, "cell", name)[0] for lib in libraries]
    rows = [["area (um2)"] + [f"{float(c['attributes']['area']):.2f}" for c in cells]]
    for leak in groups(cells[0], "leakage_power"):
        state = leak["attributes"]["when"]
        values = []
        for cell in cells:
            match = [g for g in groups(cell, "leakage_power") if g["attributes"]["when"] == state]
            values.append(f"{float(match[0]['attributes']['value']):.3g}")
        rows.append([f"leakage, {state} (nW)"] + values)
    for pin in groups(cells[0], "pin"):
        pin_name = pin["name"]
        pins = [groups(c, "pin", pin_name)[0] for c in cells]
        if pin["attributes"]["direction"] == "input":
            for key in ("rise_capacitance", "fall_capacitance"):
                rows.append([f"{pin_name} {key.replace('_', ' ')} (fF)"]
                            + [f"{float(p['attributes'][key]) * 1000:.2f}" for p in pins])
            for kind, label in (("rise_constraint", "high"), ("fall_constraint", "low")):
                found = []
                for p in pins:
                    timing = [t for t in groups(p, "timing") if t["attributes"].get("timing_type") == "min_pulse_width"]
                    if not timing or not groups(timing[0], kind):
                        break
                    index, values = table(timing[0], kind)
                    found.append((index[0][0], values[0][0]))
                if found:
                    rows.append([f"{pin_name} min pulse width {label}, {found[0][0]:g} ns slew (ns)"]
                                + [f"{v:.3f}" for _, v in found])
            for timing_index, timing in enumerate(groups(pin, "timing")):
                kind = timing["attributes"].get("timing_type", "")
                if not kind.startswith(("setup_", "hold_")):
                    continue
                related = timing["attributes"]["related_pin"]
                timings = [groups(p, "timing")[timing_index] for p in pins]
                for table_kind, edge in (("rise_constraint", "rising"), ("fall_constraint", "falling")):
                    index, _ = table(timing, table_kind)
                    check, clock_edge = kind.split("_")
                    rows.append([f"{pin_name} {check} on {related} {clock_edge}, {pin_name} {edge}, "
                                 f"{index[0][0]:g} ns slew (ns)"]
                                + [f"{table(t, table_kind)[1][0][0]:.3f}" for t in timings])
            continue
        for timing_index, timing in enumerate(groups(pin, "timing")):
            related = timing["attributes"]["related_pin"]
            timings = [groups(p, "timing")[timing_index] for p in pins]
            powers = [groups(p, "internal_power")[timing_index] for p in pins]
            index, _ = table(timing, "cell_rise")
            slew = index[0][0]
            load = min(index[1], key=lambda x: abs(x - load_pf))
            where = f"{slew:g} ns slew, {load:g} pF"
            for kind, label in (("cell_rise", "delay rise"), ("cell_fall", "delay fall"),
                                ("rise_transition", "slew rise"), ("fall_transition", "slew fall")):
                rows.append([f"{related} to {pin_name} {label}, {where} (ns)"]
                            + [f"{_entry(*table(t, kind), slew, load):.3f}" for t in timings])
            for kind, label in (("rise_power", "rise"), ("fall_power", "fall")):
                rows.append([f"{related} to {pin_name} internal energy {label}, {where} (pJ)"]
                            + [f"{_entry(*table(p, kind), slew, load):.3f}" for p in powers])
    return _list_table(f"{name}", ["figure"] + corners, rows)


def delaytable(name, library, kind):
    cell = groups(library, "cell", name)[0]
    rows = []
    for pin in groups(cell, "pin"):
        for timing in groups(pin, "timing"):
            if not groups(timing, kind):
                continue
            index, values = table(timing, kind)
            header = ["slew (ns) \\\\ load (pF)"] + [f"{load:g}" for load in index[1]]
            rows = [[f"{slew:g}"] + [f"{v:.3f}" for v in row] for slew, row in zip(index[0], values)]
            title = f"{name} {kind.replace('_', ' ')} from {timing['attributes']['related_pin']} (ns), {_corner(library)}"
            return _list_table(title, header, rows)
    return []


def negative(name, library):
    """True if any delay entry of the cell is below zero."""
    cell = groups(library, "cell", name)[0]
    for pin in groups(cell, "pin"):
        for timing in groups(pin, "timing"):
            if not groups(timing, "cell_rise"):
                continue
            for kind in ("cell_rise", "cell_fall"):
                if any(v < 0 for row in table(timing, kind)[1] for v in row):
                    return True
    return False


def system_widths(cells_folder=None, bench=shd_study.STAGE_BENCH):
    """Total transistor width in um of the tapered chain and of each cell of the SHD and HDR system."""
    try:
        found = {name: shd_study.total_width(netlist.load(name, cells_folder)) for name in SYSTEM}
        found["chain"] = shd_study.chain_width(bench)
    except (netlist.NetlistError, shd_study.StudyError, OSError) as error:
        raise CharacterizeError(f"total widths: {error}") from None
    return found


def width_table(widths):
    system = sum(widths[name] for name in SYSTEM)
    rows = [[f"reference, {title}", f"{width}", "" if ratio is None else f"{ratio} (as printed)"]
            for title, width, ratio in REFERENCE_WIDTHS]
    rows += [["tapered chain of 1, 3.2, 10.5 and 34 kit units", f"{widths['chain']:.1f}",
              f"{widths['chain'] / system:.2f}"]]
    rows += [[name, f"{widths[name]:.1f}", ""] for name in SYSTEM]
    return _list_table("total transistor width, for comparison only",
                       ["design", "total width (um)", "ratio, tapered over SHD and HDR"], rows)


def thresholds(path):
    """HDR figures by corner from a TOML file of the threshold bench: run = "..." and one table per
    corner with vm_rise_v, vm_fall_v, delay_rise_ns and delay_fall_ns."""
    path = Path(path)
    try:
        found = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterizeError(f"{path}: cannot read the threshold figures ({error})") from None
    run = found.pop("run", None)
    if not isinstance(run, str) or not run.strip():
        raise CharacterizeError(f"{path}: no run named")
    if not found:
        raise CharacterizeError(f"{path}: no corners")
    figures = {}
    for corner, values in found.items():
        if not isinstance(values, dict) or set(values) != set(THRESHOLD_FIGURES):
            raise CharacterizeError(f"{path}: corner {corner} needs exactly {', '.join(THRESHOLD_FIGURES)}")
        for key, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CharacterizeError(f"{path}: {corner} {key} = {value!r} is not a number")
        figures[corner] = {key: float(value) for key, value in values.items()}
    return run, figures


def thresholds_from_run(folder, corners, run, generator):
    """Text of the threshold file, read from the bench logs in the spec folder of a signoff run."""
    folder = Path(folder)
    lines = [f"# generated by {generator}; do not edit", f"run = {json.dumps(run)}", ""]
    for corner in corners:
        temperature = spice.Corner.parse(corner).temp
        logs = {"hdr_dc": folder / "hdr_dc" / f"{corner}_temp_{temperature:g}" / "run.log",
                "hdr_slow": folder / "hdr_slow" / corner / "run.log"}
        lines.append(f"[{corner}]")
        for bench, names in RUN_FIGURES.items():
            path = logs[bench]
            try:
                found = spice.read(path.read_text(), expect=names.values())
            except (OSError, spice.SpiceError) as error:
                raise CharacterizeError(f"{path}: {error}") from None
            lines += [f"{key} = {found[name]:.6g}" for key, name in names.items()]
        lines.append("")
    return "\n".join(lines)


def threshold_table(run, figures, corners):
    missing = [c for c in corners if c not in figures]
    if missing:
        raise CharacterizeError(f"threshold figures missing at {', '.join(missing)}")
    other = [c for c in figures if c not in corners]
    if other:
        raise CharacterizeError(f"threshold figures at {', '.join(other)}, which no Liberty file holds")
    labels = (("vm_rise_v", "VM+ (V)"), ("vm_fall_v", "VM- (V)"),
              ("delay_rise_ns", "A at VM+ to Y at 50 %, rising (ns)"),
              ("delay_fall_ns", "A at VM- to Y at 50 %, falling (ns)"))
    rows = [[label] + [f"{figures[c][key]:.3f}" for c in corners] for key, label in labels]
    return [f"The thresholds and the delays from them come from {run}.", ""] + _list_table(
        f"{RECEIVER} thresholds", ["figure"] + list(corners), rows)


def flop_rules(libraries, bench=None):
    """The timing rules of edff_x1 with their figures and the margins of the edff_detect bench."""
    from timingstrip.characterize import edffwindow

    times = edffwindow.bench_times(bench or edffwindow.BENCH)
    corners = [_corner(lib) for lib in libraries]
    found = [edffwindow.margins(times, groups(lib, "cell", FLOP)[0]) for lib in libraries]
    rows = [[f"{case}: {what}"] + [f"{margins[k][2]:.3f}" for margins in found]
            for k, (case, what, _) in enumerate(found[0])]
    return [
        "D must be stable from its setup before CLK rises until its hold after CLKS falls in the same "
        "cycle. The flop and the shadow then hold the same data, and ERR rises only for an edge of D "
        "between the rising edge of CLK and the falling edge of CLKS. ERR is valid from the falling edge "
        "of CLKS to the next rising edge of CLK, so a flop on CLK reads it only if W, ERR's delay and "
        "that flop's setup together are shorter than the CLK low time.", "",
        f"The margins below are those of the bench ``edff_detect`` (T = {times['t_cycle']:g} ns, "
        f"Th = {times['t_high']:g} ns, W = {times['t_window']:g} ns, edges of {times['t_edge'] * 1000:g} ps), "
        "from the Liberty entries at the slew nearest the bench's edges. A margin at or below zero would "
        "put a case inside the cell's setup or hold.", ""] + _list_table(
        f"{FLOP} margins of edff_detect (ns)", ["case"] + corners, rows)


def write(libraries, loads, run, generator, receiver=None):
    """The datasheet in reStructuredText; run names the characterisation that made the Liberty files.
    receiver is the (run, figures) of thresholds() for the HDR, printed only when its Liberty exists."""
    lines = [f".. generated by {generator}; do not edit", "", "Datasheet", "=========", "",
             f"The figures below are read from the Liberty files in ``lib/``, written by {run}. Delays are "
             "timed from the input at 50 % of VDD to the output at 50 %, and slews from 20 % to 80 %, "
             "with a straight input ramp. Internal energy is drawn from the supplies in one edge, less "
             "the leakage and, on a rising output, less C VDD^2 into the load.", ""]
    names = [c["name"] for c in groups(libraries[0], "cell")]
    physical = [n for n in names if not groups(groups(libraries[0], "cell", n)[0], "pin")]
    loads_only = [n for n in names if n not in physical and not any(
        p["attributes"].get("direction") == "output" for p in groups(groups(libraries[0], "cell", n)[0], "pin"))]
    if receiver and RECEIVER not in names:
        raise CharacterizeError(f"threshold figures are given for {RECEIVER}, which is not in the Liberty files")
    for name in names:
        if name in physical or name in loads_only:
            continue
        lines += [name, "-" * len(name), ""]
        if loads.get(name) is None:
            raise CharacterizeError(f"{name}: no design load")
        lines += summary(name, libraries, loads[name])
        for library in libraries:
            for kind in ("cell_rise", "cell_fall"):
                lines += delaytable(name, library, kind)
        if any(negative(name, library) for library in libraries):
            lines += ["Entries below zero are delays where the output crossed 50 % before the input did, "
                      "on slow input ramps.", ""]
        if name == FLOP:
            lines += flop_rules(libraries)
        if name == RECEIVER:
            if receiver:
                lines += threshold_table(*receiver, [_corner(lib) for lib in libraries])
            widths = system_widths()
            lines += ["The widths below are summed over every device (w times m) of the schematics in "
                      "``cells/`` and of the tapered chain in ``benches/shd_stage.sp``, when this file was "
                      "written. The reference's widths and ratios are those printed in its section III, for a "
                      "1.2 um process.", ""]
            lines += width_table(widths)
    if loads_only:
        lines += ["Loads", "-----", ""]
        header = ["cell", "area (um2)"] + [f"{_corner(lib)} capacitance (fF)" for lib in libraries]
        rows = []
        for name in loads_only:
            row = [name, f"{float(groups(libraries[0], 'cell', name)[0]['attributes']['area']):.2f}"]
            for library in libraries:
                pins = groups(groups(library, "cell", name)[0], "pin")
                row.append(", ".join(f"{p['name']} {float(p['attributes']['capacitance']) * 1000:.2f}"
                                     for p in pins))
            rows.append(row)
        lines += _list_table("cells with inputs and no outputs", header, rows)
    if physical:
        lines += ["Row cells", "---------", ""]
        rows = [[n, f"{float(groups(libraries[0], 'cell', n)[0]['attributes']['area']):.2f}"] for n in physical]
        lines += _list_table("row cells, which have no signal pins", ["cell", "area (um2)"], rows)
    return "\n".join(lines).rstrip() + "\n"
