import argparse
import sys
from pathlib import Path

from timingstrip import cells, lef, rules


def gds(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    names = args.cells or cells.CELLS
    for name, (path, drawn_s, routed_s) in zip(names, cells.draw_all(args.table, names, out)):
        print(f"{name}: {path}, drawn in {drawn_s:.1f} s of CPU, {routed_s:.1f} s of it routing")


def abstracts(args):
    table = rules.load(args.table)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or cells.CELLS:
        text = lef.cell_abstract(table, Path(args.gds) / f"{name}.gds", name)
        (out / f"{name}.lef").write_text(text)
        print(f"{name}: {out / (name + '.lef')}")


def liberty(args):
    from timingstrip import spice
    from timingstrip.characterize import library, liberty as writer, model, run

    names = args.cells or cells.CELLS
    models = [model.load(name, args.extracted, args.lef) for name in names]
    corners = args.corners or list(spice.CORNERS)
    results = run.characterize(models, corners, args.work, args.extracted, args.workers)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in corners:
        corner = spice.corner(name)
        text = writer.write(library.assemble(models, results, corner), "python -m timingstrip lib")
        path = out / f"timingstrip__{name}.lib"
        path.write_text(text)
        print(f"{name}: {path}")


def models_verilog(args):
    from timingstrip.characterize import liberty as reader, verilog

    parsed = reader.read(args.lib)
    loads = {group["name"]: getattr(cells.module(group["name"]), "DESIGN_LOAD_PF", None)
             for group in reader.groups(parsed, "cell")}
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in verilog.modules(parsed, loads, "python -m timingstrip verilog").items():
        (out / f"{name}.v").write_text(text)
        print(f"{name}: {out / (name + '.v')}")


def thresholds(args):
    from timingstrip import spice
    from timingstrip.characterize import datasheet as sheet

    text = sheet.thresholds_from_run(args.spec, list(spice.CORNERS), args.made_by, "python -m timingstrip thresholds")
    Path(args.out).write_text(text)
    print(f"thresholds: {args.out}")


def datasheet(args):
    from timingstrip.characterize import datasheet as sheet, liberty as reader

    libraries = [reader.read(path) for path in args.libs]
    names = [group["name"] for group in reader.groups(libraries[0], "cell") if reader.groups(group, "pin")]
    loads = {name: getattr(cells.module(name), "DESIGN_LOAD_PF", None) for name in names}
    receiver = sheet.thresholds(args.hdr_thresholds) if args.hdr_thresholds else None
    text = sheet.write(libraries, loads, args.made_by, "python -m timingstrip datasheet", receiver)
    Path(args.out).write_text(text)
    print(f"datasheet: {args.out}")


def linetables(args):
    from timingstrip.characterize import linebench

    text = linebench.tables(args.spec, args.made_by, "python -m timingstrip linetables")
    Path(args.out).write_text(text)
    print(f"linetables: {args.out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="timingstrip")
    parser.add_argument("--table", default=rules.TABLE)
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("gds", help="draw each cell")
    step.add_argument("--out", default="build/gds")
    step.add_argument("cells", nargs="*")
    step.set_defaults(run=gds)
    step = steps.add_parser("lef", help="write each cell's abstract from its GDS")
    step.add_argument("--gds", default="build/gds")
    step.add_argument("--out", default="build/lef")
    step.add_argument("cells", nargs="*")
    step.set_defaults(run=abstracts)
    step = steps.add_parser("lib", help="characterise every cell and write Liberty at the CI corners")
    step.add_argument("--extracted", default="build/extracted")
    step.add_argument("--lef", default="build/lef")
    step.add_argument("--work", default="build/char")
    step.add_argument("--out", default="build/lib")
    step.add_argument("--corners", nargs="*")
    step.add_argument("--workers", type=int)
    step.add_argument("cells", nargs="*")
    step.set_defaults(run=liberty)
    step = steps.add_parser("verilog", help="write each cell's Verilog model from a Liberty file")
    step.add_argument("--lib", default="build/lib/timingstrip__tt_027C_1v80.lib")
    step.add_argument("--out", default="build/verilog")
    step.set_defaults(run=models_verilog)
    step = steps.add_parser("datasheet", help="write the datasheet from Liberty files")
    step.add_argument("--run", dest="made_by", required=True, help="the characterisation run that wrote the files")
    step.add_argument("--out", default="doc/datasheet.rst")
    step.add_argument("--hdr-thresholds", help="TOML file of hdr_rcv_x2's thresholds and the delays from them")
    step.add_argument("libs", nargs="+")
    step.set_defaults(run=datasheet)

    step = steps.add_parser("thresholds", help="write hdr_rcv_x2's thresholds from a signoff run for the datasheet")
    step.add_argument("--run", dest="made_by", required=True, help="the signoff run whose bench logs are read")
    step.add_argument("--out", default="doc/hdr_thresholds.toml")
    step.add_argument("spec", help="the spec folder of that run")
    step.set_defaults(run=thresholds)

    step = steps.add_parser("linetables", help="write the lineload, chain and ring figures of a signoff run")
    step.add_argument("--run", dest="made_by", required=True, help="the signoff run whose bench logs are read")
    step.add_argument("--out", default="doc/generated/lineload_x1_figures.rst")
    step.add_argument("spec", help="the spec folder of that run")
    step.set_defaults(run=linetables)
    args = parser.parse_args(argv)
    args.run(args)


if __name__ == "__main__":
    sys.exit(main())
