import importlib

CELLS = ["tap_2h", "fill_2h", "decap_2h", "shd_buf_x8", "hdr_rcv_x2", "edff_x1"]


def module(cell):
    if cell not in CELLS:
        raise KeyError(f"no generator for {cell}")
    return importlib.import_module(f"timingstrip.cells.{cell}")
