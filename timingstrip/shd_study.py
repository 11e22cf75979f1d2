import argparse
import itertools
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from timingstrip import ROOT, netlist, rules, spice
from timingstrip.spice import Corner

CELL = "shd_buf_x8"
STAGE_BENCH = ROOT / "benches" / "shd_stage.sp"
KIT_SPICE = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__buf_16")
PROCESSES = {"tt": 1.8, "ss": 1.6, "ff": 1.95}
TEMPERATURES = (-40, 27, 125)
SWEEP_STEPS = (0.7, 1.0, 1.4)
# stage devices swept in pairs, one pair for each path
SWEEP_PAIRS = {"rise": ("xp1", "xn2"), "fall": ("xn1", "xp2")}


class StudyError(RuntimeError):
    pass


def all_corners():
    return [Corner(process, vdd, temp) for process, vdd in PROCESSES.items() for temp in TEMPERATURES]


def variant(text, changes):
    """Schematic text with the named devices' parameters replaced, for example {"xp1": {"w": 1.2}}."""
    for name, params in changes.items():
        pattern = re.compile(rf"^{re.escape(name)}\s.*$", re.MULTILINE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise StudyError(f"device {name} appears {len(found)} times in the schematic")
        line = found[0]
        for key, value in params.items():
            if not re.search(rf"\s{key}=\S+", line):
                raise StudyError(f"device {name} has no parameter {key}")
            line = re.sub(rf"(\s){key}=\S+", rf"\g<1>{key}={value:g}", line)
        text = pattern.sub(line, text)
    return text


def total_width(cell):
    """Summed channel width of a subcircuit in um, every finger counted."""
    return sum(mos.w * mos.m for mos in cell.mos)


def chain_stage(name, bench=STAGE_BENCH):
    """(w, l, m) of one device of the tapered chain in the stage bench."""
    text = Path(bench).read_text()
    block = re.search(r"^\.subckt taper_chain\b.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise StudyError(f"{bench}: no taper_chain")
    line = re.search(rf"^{name}\s.*$", block.group(0), re.MULTILINE)
    if not line:
        raise StudyError(f"{bench}: taper_chain has no {name}")
    values = dict(re.findall(r"(\w)=(\S+)", line.group(0)))
    try:
        return float(values["w"]), float(values["l"]), float(values.get("m", 1))
    except (KeyError, ValueError):
        raise StudyError(f"{bench}: cannot read the size of {name}") from None


def kit_cells(folder, names=KIT_CELLS):
    """Kit cells, by default those that the stage bench uses, copied out of the kit's netlist."""
    text = spice.kit_file(KIT_SPICE).read_text()
    blocks = []
    for name in names:
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not found:
            raise StudyError(f"the kit's netlist has no {name}")
        blocks.append(found.group(0))
    path = Path(folder) / "kit_cells.spice"
    path.write_text("\n".join(blocks) + "\n")
    return path


# saturation current of the final stage against the chain's last stage
def factor_deck(n3, p3, chain_n, chain_p):
    lines = ["final stage saturation current against the tapered chain's last stage",
             "vgate on 0 {vdd}"]
    devices = {"n3": ("nfet", n3), "p3": ("pfet", p3), "chain_n": ("nfet", chain_n), "chain_p": ("pfet", chain_p)}
    for name, (kind, (model, w, l, m)) in devices.items():
        # |vgs| = |vds| = vdd; each device has its own supply so that its current can be read
        lines.append(f"v{name} d_{name} 0 {{vdd}}")
        if kind == "nfet":
            lines.append(f"x{name} d_{name} on 0 0 sky130_fd_pr__{model} w={w:g} l={l:g} m={m:g}")
        else:
            lines.append(f"x{name} 0 0 d_{name} d_{name} sky130_fd_pr__{model} w={w:g} l={l:g} m={m:g}")
    lines += [".control", "op"]
    for name in devices:
        lines += [f"let i_{name}_ua = abs(i(v{name})) * 1e6", f"echo i_{name}_ua = $&i_{name}_ua"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def final_stage_sizes(cell):
    found = {m.name: m for m in cell.mos}
    try:
        n3, p3 = found["xn3"], found["xp3"]
    except KeyError as missing:
        raise StudyError(f"{cell.name} has no {missing}") from None
    chain_n = chain_stage("xn4")
    chain_p = chain_stage("xp4")
    return ((n3.device, n3.w, n3.l, n3.m), (p3.device, p3.w, p3.l, p3.m),
            ("nfet_01v8",) + chain_n, ("pfet_01v8_hvt",) + chain_p)


def factors(folder, corners=None, workers=4):
    """Chain's last-stage current over the final stage's, for each device type, at each corner."""
    cell = netlist.load(CELL)
    deck = factor_deck(*final_stage_sizes(cell))
    corners = corners or all_corners()
    folder = Path(folder)
    runs = {corner.name: folder / "factors" / corner.name for corner in corners}

    def one(corner):
        return spice.run(deck, corner, runs[corner.name],
                         expect=["i_n3_ua", "i_p3_ua", "i_chain_n_ua", "i_chain_p_ua"])

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(one, corners))
    rows = []
    for corner, found in zip(corners, results):
        rows.append({"corner": corner.name, "n_factor": found["i_chain_n_ua"] / found["i_n3_ua"],
                     "p_factor": found["i_chain_p_ua"] / found["i_p3_ua"],
                     "i_n3_ua": found["i_n3_ua"], "i_p3_ua": found["i_p3_ua"]})
    return rows


# stage sweep on the schematic with the stage bench
SWEEP_FIGURES = ("ratio_rise", "ratio_fall", "delay_rise_ns", "delay_fall_ns", "e_int_shd_fj", "cin_a_ff")


def sweep_points(cell, table):
    """Sweep points as (tag, changes); a finger narrower than its device allows is left out."""
    found = {m.name: m for m in cell.mos}
    points = [("base", {})]
    for path, (first, second) in SWEEP_PAIRS.items():
        for one, two in itertools.product(SWEEP_STEPS, SWEEP_STEPS):
            if one == two == 1.0:
                continue
            changes = {name: {"w": round(found[name].w * step, 2)} for name, step in ((first, one), (second, two))}
            if all(table.device(found[name].device).allows(change["w"], found[name].l)
                   for name, change in changes.items()):
                points.append((f"{path}_{one:g}_{two:g}", changes))
    return points


def sweep(folder, corners=None, workers=4):
    cell = netlist.load(CELL)
    text = spice.schematic(CELL).read_text()
    bench = STAGE_BENCH.read_text()
    corners = corners or list(spice.CORNERS.values())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = kit_cells(folder)
    jobs = []
    for tag, changes in sweep_points(cell, rules.load()):
        schematic = folder / tag / f"{CELL}.spice"
        schematic.parent.mkdir(parents=True, exist_ok=True)
        schematic.write_text(variant(text, changes))
        for corner in corners:
            jobs.append((tag, changes, corner, schematic))

    def one(job):
        tag, _, corner, schematic = job
        return spice.run(bench, corner, folder / tag / corner.name, cells=[schematic, kit],
                         expect=SWEEP_FIGURES, repeated=["crowbar_pct"])

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(one, jobs))
    rows = {}
    for (tag, changes, corner, _), found in zip(jobs, results):
        row = rows.setdefault(tag, {"changes": changes})
        row[corner.name] = {name: found[name] for name in SWEEP_FIGURES}
    return rows


# tables for the study report
def factor_table(rows):
    lines = [".. generated by python -m timingstrip.shd_study factors", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - n3 current (uA)", "     - nfet factor",
             "     - p3 current (uA)", "     - pfet factor"]
    for row in rows:
        lines += [f"   * - ``{row['corner']}``", f"     - {row['i_n3_ua']:.0f}", f"     - {row['n_factor']:.2f}",
                  f"     - {row['i_p3_ua']:.0f}", f"     - {row['p_factor']:.2f}"]
    return "\n".join(lines) + "\n"


def sweep_table(rows, cell):
    found = {m.name: m for m in cell.mos}
    corners = [name for name in next(iter(rows.values())) if name != "changes"]
    devices = [name for pair in SWEEP_PAIRS.values() for name in pair]
    lines = [".. generated by python -m timingstrip.shd_study sweep", "",
             ".. list-table::", "   :header-rows: 1", ""]
    header = ["point"] + [f"{name} W (um)" for name in devices]
    for corner in corners:
        header += [f"rise ratio {corner}", f"fall ratio {corner}"]
    lines.append(f"   * - {header[0]}")
    lines += [f"     - {title}" for title in header[1:]]
    for tag, row in rows.items():
        widths = []
        for name in devices:
            width = row["changes"].get(name, {}).get("w", found[name].w)
            widths.append(f"{width * found[name].m:.2f}")
        cells_ = [tag] + widths
        for corner in corners:
            cells_ += [f"{row[corner]['ratio_rise']:.3f}", f"{row[corner]['ratio_fall']:.3f}"]
        lines.append(f"   * - {cells_[0]}")
        lines += [f"     - {value}" for value in cells_[1:]]
    return "\n".join(lines) + "\n"


# side-by-side comparison on the extracted netlists
KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
COMPARED = ("shd", "taper", "buf8", "buf16")
TITLES = {"shd": "shd_buf_x8", "taper": "tapered chain", "buf8": "kit buf_8", "buf16": "kit buf_16"}
COMPARE_FIGURES = {
    "shd": ("delay_rise_ns", "delay_fall_ns", "slew_rise_ns", "slew_fall_ns", "e_int_shd_fj"),
    "taper": ("taper_rise_ns", "taper_fall_ns", "taper_slew_rise_ns", "taper_slew_fall_ns", "e_int_taper_fj"),
    "buf8": ("buf8_rise_ns", "buf8_fall_ns", None, None, "e_int_buf8_fj"),
    "buf16": ("buf16_rise_ns", "buf16_fall_ns", None, None, "e_int_buf16_fj"),
}


def kit_width(cell):
    """Summed channel width in um of a kit cell, whose netlist gives sizes scaled by 1e6."""
    text = spice.kit_file(KIT_SPICE).read_text()
    block = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise StudyError(f"the kit's netlist has no {cell}")
    widths = re.findall(r"\bw=([0-9.e+-]+)u\b", block.group(0))
    if not widths:
        raise StudyError(f"{cell}: no device widths")
    return sum(float(w) for w in widths) * 1e-6


def lef_area(text, cell):
    found = re.search(rf"MACRO {cell}\n.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.DOTALL)
    if not found:
        raise StudyError(f"no SIZE for {cell}")
    return float(found.group(1)) * float(found.group(2))


def chain_width(bench=STAGE_BENCH):
    return sum(w * m for name in ("xn1", "xp1", "xn2", "xp2", "xn3", "xp3", "xn4", "xp4")
               for w, _, m in [chain_stage(name, bench)])


def sizes():
    """Total channel width and area of each compared driver; the chain has no layout."""
    kit_lef = spice.kit_file(KIT_LEF).read_text()
    own_lef = (ROOT / "lef" / f"{CELL}.lef").read_text()
    return {
        "shd": (total_width(netlist.load(CELL)), lef_area(own_lef, CELL)),
        "taper": (chain_width(), None),
        "buf8": (kit_width("sky130_fd_sc_hd__buf_8"), lef_area(kit_lef, "sky130_fd_sc_hd__buf_8")),
        "buf16": (kit_width("sky130_fd_sc_hd__buf_16"), lef_area(kit_lef, "sky130_fd_sc_hd__buf_16")),
    }


def compare(folder, extracted, workers=2):
    extracted = Path(extracted)
    cells = [extracted / f"{name}.spice" for name in (CELL,) + KIT_CELLS]
    for path in cells:
        if not path.is_file():
            raise StudyError(f"{path}: no extracted netlist; run signoff extract first")
    corners = list(spice.CORNERS.values())
    bench = STAGE_BENCH.read_text()

    def one(corner):
        return spice.run(bench, corner, Path(folder) / "compare" / corner.name, cells=cells,
                         repeated=["crowbar_pct"])

    with ThreadPoolExecutor(workers) as pool:
        return dict(zip((c.name for c in corners), pool.map(one, corners)))


def compare_table(results, found_sizes):
    lines = [".. generated by python -m timingstrip.shd_study compare, on the netlists that signoff extract writes",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - driver", "     - corner", "     - rise (ns)", "     - fall (ns)", "     - rise slew (ns)",
             "     - fall slew (ns)", "     - internal energy (fJ)", "     - total width (um)", "     - area (um2)"]
    for name in COMPARED:
        width, area = found_sizes[name]
        for corner, figures in results.items():
            row = [TITLES[name], f"``{corner}``"]
            for key in COMPARE_FIGURES[name]:
                row.append("" if key is None else f"{figures[key]:.3f}" if "ns" in key else f"{figures[key]:.0f}")
            row += [f"{width:.1f}", "" if area is None else f"{area:.1f}"]
            lines.append(f"   * - {row[0]}")
            lines += [f"     - {value}" for value in row[1:]]
    return "\n".join(lines) + "\n"


# the reference's 20 pF design: six-stage tapered buffer (Table I) and three-stage SHD (Table II)
REFERENCE_TAPER = ((1.8, 4.3), (6.3, 15), (22, 53), (77, 185), (270, 650), (949, 2278))
REFERENCE_SHD = ((1.8, 5), (34, 34), (215, 640))
REFERENCE_RATIOS = {"six-stage tapered buffer": 2.3, "seven-stage tapered buffer": 3.2}


def reference_table(found_sizes):
    taper = sum(n + p for n, p in REFERENCE_TAPER)
    shd = sum(n + p for n, p in REFERENCE_SHD)
    ours = found_sizes["taper"][0] / found_sizes["shd"][0]
    lines = [".. generated by python -m timingstrip.shd_study compare", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - design", "     - total width (um)", "     - width ratio, tapered over split-path",
             f"   * - reference, Table I tapered buffer (six stages, 20 pF)", f"     - {taper:.0f}", "     - ",
             f"   * - reference, Table II SHD (three stages, 20 pF)", f"     - {shd:.0f}",
             f"     - {taper / shd:.2f} (drivers alone)"]
    for title, ratio in REFERENCE_RATIOS.items():
        lines += [f"   * - reference, {title} against SHD and HDR", "     - ", f"     - {ratio} (as printed)"]
    lines += [f"   * - tapered chain of 1, 3.2, 10.5 and 34 units (0.25 pF)", f"     - {found_sizes['taper'][0]:.1f}",
              "     - ",
              f"   * - shd_buf_x8", f"     - {found_sizes['shd'][0]:.1f}", f"     - {ours:.2f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m timingstrip.shd_study")
    parser.add_argument("step", choices=["factors", "sweep", "compare"])
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--runs", default="build/study")
    parser.add_argument("--out", default="doc/generated")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if args.step == "factors":
        text = factor_table(factors(Path(args.runs), workers=args.workers))
        (out / "shd_factors.rst").write_text(text)
    elif args.step == "sweep":
        rows = sweep(Path(args.runs) / "sweep", workers=args.workers)
        text = sweep_table(rows, netlist.load(CELL))
        (out / "shd_sweep.rst").write_text(text)
    else:
        found_sizes = sizes()
        text = compare_table(compare(Path(args.runs), args.extracted, workers=args.workers), found_sizes)
        (out / "shd_compare.rst").write_text(text)
        reference = reference_table(found_sizes)
        (out / "shd_reference.rst").write_text(reference)
        text += "\n" + reference
    print(text)


if __name__ == "__main__":
    sys.exit(main())
