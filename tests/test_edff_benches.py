import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from timingstrip import ROOT, spice
from timingstrip.characterize import liberty, model, run, sequential

# the module's fixtures run once, on one worker
pytestmark = pytest.mark.xdist_group("edff_benches")

BENCHES = ROOT / "benches"
SCHEMATIC = ROOT / "cells" / "edff_x1.spice"
TT = spice.CORNERS["tt_027C_1v80"]
SS = spice.CORNERS["ss_125C_1v60"]
DETECT = ["err_early", "err_window_start", "err_window_end", "err_next_data"]
EXPECTED = {"err_early": 0, "err_window_start": 1, "err_window_end": 1, "err_next_data": 0}
KIT = "sky130_fd_sc_hd"
FLOP = f"{KIT}__dfxtp_1"

# the window-start case alone, read at the flop's and the shadow's own state nets
WINDOW_START = """edff_x1 window start, state nets
.param t_cycle=10n
.param t_high=5n
.param t_window=2n
vsupply vpwr 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n 20p 20p {t_high-20p} {t_cycle})
vclks clks 0 pulse(0 {vdd} {2n+t_window} 20p 20p {t_high-20p} {t_cycle})
* D high well before the second CLK edge, low W/2 after it
vd d 0 pwl(0 0 9n 0 9.02n {vdd} {12n+t_window/2-10p} {vdd} {12n+t_window/2+10p} 0)
xdut clk clks d err q 0 0 vpwr vpwr edff_x1
cerr err 0 5f
cq q 0 5f
.control
tran 5p 22n
meas tran iq find v(xdut.sl) at=21.7n
meas tran is find v(xdut.h) at=21.7n
meas tran err_level find v(err) at=21.7n
.endc
.end
"""


def bench(name):
    return (BENCHES / f"{name}.sp").read_text()


def run_detect(corner, folder, netlist=SCHEMATIC):
    return spice.run(bench("edff_detect"), corner, folder, [netlist], expect=DETECT)


def patched_schematic(patch, folder):
    """The schematic after a fault patch, applied to a copy."""
    copy = folder / "copy"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(SCHEMATIC, copy / "cells")
    shutil.copytree(ROOT / "timingstrip", copy / "timingstrip")
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "cells" / "edff_x1.spice"


@pytest.fixture(scope="module")
def detect_tt(tmp_path_factory):
    return run_detect(TT, tmp_path_factory.mktemp("detect") / "tt")


def test_detection_on_the_schematic_at_tt(detect_tt):
    assert {name: detect_tt[name] for name in DETECT} == EXPECTED


def test_window_start_against_the_state_nets(detect_tt, tmp_path):
    """A second simulation of the window-start case: the flop keeps the old D and the shadow
    takes the new one, which is why ERR rises."""
    found = spice.run(WINDOW_START, TT, tmp_path, [SCHEMATIC], expect=["iq", "is", "err_level"])
    assert found["iq"] > 0.9 * TT.vdd and found["is"] < 0.1 * TT.vdd
    assert (found["err_level"] > TT.vdd / 2) == bool(detect_tt["err_window_start"])


def test_slow_shadow_patch_on_the_schematic(tmp_path):
    """The patch applies and the slowed shadow still detects at tt. On the schematic, without the
    layout's wiring, it also detects at ss; the miss at ss is read from the fault's own run on the
    extracted netlist by tests/test_faultrun.py, after signoff run."""
    schematic = patched_schematic("edff_slow_shadow.patch", tmp_path)
    with ThreadPoolExecutor(2) as pool:
        tt, ss = pool.map(lambda corner: run_detect(corner, tmp_path / corner.name, schematic), (TT, SS))
    assert tt["err_window_end"] == 1
    assert tt["err_window_start"] == ss["err_window_start"] == 1


def test_clock_swap_patch_on_the_schematic(tmp_path):
    schematic = patched_schematic("edff_clock_swap.patch", tmp_path)
    found = run_detect(TT, tmp_path / "tt", schematic)
    assert found["err_window_start"] == 0


def kit_flop(folder):
    """dfxtp_1 from the kit's SPICE library, on its own."""
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / KIT / "spice" / f"{KIT}.spice").read_text()
    found = re.search(rf"^\.subckt {FLOP} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    assert found, f"{FLOP} missing from the kit's SPICE"
    path = folder / f"{FLOP}.spice"
    path.write_text(found.group(0) + "\n")
    return path


@pytest.fixture(scope="module")
def compare_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compare")
    return spice.run(bench("edff_compare"), TT, folder / "run", [SCHEMATIC, kit_flop(folder)],
                     repeated=["dq_edff", "dq_kit"])


def test_compare_clock_to_q_against_the_characteriser(compare_tt, tmp_path):
    """edff_x1's clock-to-Q in the bench against the characteriser's own deck at the same slew and
    load, from the same start (CLKS low, the shadow holding 0), on the schematic."""
    edff = model.from_module("edff_x1", model.ports(SCHEMATIC, "edff_x1"), 1.0)
    trials = [t for t in sequential.arcs(edff)[("CLK", "Q")]
              if dict(t.start.inputs)["CLKS"] == 0 and dict(t.start.states)["IS"] == 0]
    deck, _ = sequential.arc(edff, "CLK", trials, (0.05,), (0.005,), TT.vdd, edff.settle_ns)
    found = run.read(spice.execute(deck, TT, tmp_path, [SCHEMATIC]), sequential.arc_results(trials, 1, 1))
    for t, trial in enumerate(trials):
        assert compare_tt[f"edff_clk_q_{trial.out_edge}_ns"] == pytest.approx(found[(f"d{t}", 0, 0)] * 1e9, rel=0.03)
    # the two edges differ by more than the tolerance, so that a swap would show
    assert abs(compare_tt["edff_clk_q_rise_ns"] / compare_tt["edff_clk_q_fall_ns"] - 1) > 0.06


def test_compare_kit_flop_against_the_kit_liberty(compare_tt):
    """dfxtp_1's clock-to-Q in the bench, on the kit's SPICE without wiring, against the kit's tt
    Liberty at the same slew and load: faster, as buf_16 is against the kit's Liberty even on its
    extracted netlist (kitpoint), but well within a factor of 2."""
    library = liberty.read(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / KIT / "lib"
                           / f"{KIT}__tt_025C_1v80.lib")
    cell = liberty.groups(library, "cell", FLOP)[0]
    timing = liberty.groups(liberty.groups(cell, "pin", "Q")[0], "timing")[0]
    for kind, name in (("cell_rise", "kit_clk_q_rise_ns"), ("cell_fall", "kit_clk_q_fall_ns")):
        (slews, loads), values = liberty.table(timing, kind)
        ratio = compare_tt[name] / _interpolate(slews, loads, values, 0.05, 0.005)
        assert 0.55 < ratio < 1.0, (name, ratio)
    for edge in ("rise", "fall"):
        assert 0 < compare_tt[f"edff_setup_{edge}_ns"] < 1 and 0 < compare_tt[f"kit_setup_{edge}_ns"] < 1


def _interpolate(xs, ys, values, x, y):
    def bracket(axis, value):
        k = max(i for i in range(len(axis) - 1) if axis[i] <= value) if value >= axis[0] else 0
        return k, (value - axis[k]) / (axis[k + 1] - axis[k])
    i, fx = bracket(xs, x)
    j, fy = bracket(ys, y)
    low = values[i][j] + fy * (values[i][j + 1] - values[i][j])
    high = values[i + 1][j] + fy * (values[i + 1][j + 1] - values[i + 1][j])
    return low + fx * (high - low)
