import importlib
import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

CELLS = ["tap_2h", "fill_2h", "decap_2h", "shd_buf_x8", "hdr_rcv_x2", "edff_x1", "lineload_x1"]


def module(cell):
    if cell not in CELLS:
        raise KeyError(f"no generator for {cell}")
    return importlib.import_module(f"timingstrip.cells.{cell}")


def _draw(table_path, name, out):
    from timingstrip import netlist, rules

    started = time.process_time()
    frame = module(name).draw(rules.load(table_path), netlist.load(name))
    path = Path(out) / f"{name}.gds"
    frame.write(path)
    return path, time.process_time() - started, frame.route_s


def draw_all(table_path, names, out):
    """Each named cell drawn to out/NAME.gds, one process per cell, since edff_x1's router alone
    takes about a minute; returns (path, CPU seconds of drawing, CPU seconds of routing) in the
    order of names."""
    for name in names:
        module(name)
    workers = max(1, min(len(names), len(os.sched_getaffinity(0))))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_draw, [table_path] * len(names), names, [out] * len(names)))
