from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from timingstrip import ROOT, netlist, shd_study, spice
from timingstrip.characterize import liberty, thresholdtime
from timingstrip.handcalc import gate_area_ff
from waves import crossing, read_waves, with_waves

# the module's fixtures run once, on one worker
pytestmark = pytest.mark.xdist_group("hdr_benches")

BENCHES = ROOT / "benches"
CASES = Path(__file__).parent / "cases" / "spice"
TT = spice.CORNERS["tt_027C_1v80"]
SS = spice.CORNERS["ss_125C_1v60"]
CELL = "hdr_rcv_x2"
DC_FIGURES = ["vm_rise_v", "vm_fall_v", "qu_point_frac", "qd_point_frac", "y_changes_up", "y_changes_down",
              "y_droop_frac"]

# QU and QD alone, swept in .dc: neither has a second stable state, unlike the whole cell, whose
# arming latch a .dc sweep can throw into its other state
SWEEP = """hdr_rcv_x2 input stage swept in .dc
xdut a 0 0 vpwr vpwr y hdr_rcv_x2
vsupply vpwr 0 {vdd}
va a 0 0
.control
let h = 0
op
let h = v(vpwr) / 2
let top = 2 * h
dc va 0 $&top 0.0005
meas dc qu_dc find v(a) when v(xdut.qu)=$&h fall=1
meas dc qd_dc find v(a) when v(xdut.qd)=$&h fall=1
.endc
.end
"""

# one side of an input stage at a time with its drain at VDD/2, for the currents that set a
# switching point
SIDE = """{name} at VDD/2 on its drain
vsupply vpwr 0 {{vdd}}
vhalf half 0 {{vdd/2}}
vgate gate 0 0
{instances}
.control
dc vgate 0 {vdd} 0.0005
wrdata current.txt i(vhalf)
.endc
.end
"""


def bench(name):
    return (BENCHES / f"{name}.sp").read_text()


# tt's stated VM+ and VM-, as the system bench's post script reads them
_, TT_VM_RISE, TT_VM_FALL = thresholdtime.corner_thresholds(ROOT / thresholdtime.THRESHOLDS, TT.name, TT.temp)


def system_with_measures():
    """The system deck with ngspice's own measure of the line at tt's stated VM+ and VM-, a second
    reading of what the bench's post script finds in line.txt."""
    rise, fall = TT_VM_RISE, TT_VM_FALL
    measures = (f"meas tran line_vm_rise when v(line)={rise} rise=2\n"
                f"meas tran line_vm_fall when v(line)={fall} fall=2\n")
    return bench("system").replace(".endc", measures + ".endc")


# the devices of each side of QU and QD, a stack from the stage's output to its rail
SIDES = {"qu_n": ("xqun",), "qu_p": ("xqup1", "xqup2"), "qd_n": ("xqdn1", "xqdn2", "xqdn3"), "qd_p": ("xqdp",)}


def side_lines(stack, supply):
    """Schematic devices in series from VDD/2 to a rail, every gate on the swept source."""
    nodes = ["half"] + [f"stack{number}" for number in range(1, len(stack))] + [supply]
    lines = []
    for number, mos in enumerate(stack):
        body = "0" if mos.kind == "nfet" else "vpwr"
        lines.append(f"xm{number} {nodes[number]} gate {nodes[number + 1]} {body} sky130_fd_pr__{mos.device} "
                     f"w={mos.w:g} l={mos.l:g} m={mos.m:g}")
    return "\n".join(lines)


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    return shd_study.kit_cells(tmp_path_factory.mktemp("kit"), ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_2"))


@pytest.fixture(scope="module")
def runs(tmp_path_factory, kit):
    schematic = spice.schematic(CELL)
    shd = spice.schematic("shd_buf_x8")
    devices = {m.name: m for m in netlist.load(CELL).mos}
    slow_waves = ["v(line)", "v(y)", "v(line_b)", "v(y_b)"]
    jobs = {
        "dc": (bench("hdr_dc"), [schematic], DC_FIGURES, TT),
        "sweep": (SWEEP, [schematic], ["qu_dc", "qd_dc"], TT),
        "glitch": (bench("hdr_dc"), [CASES / "hdr_rcv_x2_glitch.spice"], ["y_changes_up"], TT),
        "droop_up": (bench("hdr_dc"), [CASES / "hdr_rcv_x2_droop_up.spice"], ["y_droop_frac"], TT),
        "droop_down": (bench("hdr_dc"), [CASES / "hdr_rcv_x2_droop_down.spice"], ["y_droop_frac"], TT),
        "no_probe": (bench("hdr_dc"), [CASES / "hdr_rcv_x2_no_probe.spice"], DC_FIGURES, TT),
        "no_cell": (bench("hdr_dc"), [], DC_FIGURES, TT),
        "slow": (with_waves(bench("hdr_slow"), slow_waves), [schematic, shd, kit],
                 ["from_vm_rise_ns", "hdr_rise_ns", "line_slew_rise_ns"], SS),
        "system": (with_waves(system_with_measures(), ["v(in)", "i(vsys)", "i(vload_sys)"]), [schematic, shd, kit],
                   ["ratio_rise", "cin_hdr_ff", "e_int_sys_fj", "t_rise", "t_fall", "line_vm_rise", "line_vm_fall"],
                   TT),
    }
    for side, names in SIDES.items():
        stack = [devices[name] for name in names]
        supply = "0" if stack[0].kind == "nfet" else "vpwr"
        jobs[side] = (SIDE.format(name=side, vdd=TT.vdd, instances=side_lines(stack, supply)), [], [], TT)
    folders = {name: tmp_path_factory.mktemp(name) / "run" for name in jobs}

    def one(name):
        deck, cells, expect, corner = jobs[name]
        try:
            return spice.run(deck, corner, folders[name], cells=cells, expect=expect)
        except spice.SpiceError as error:
            return error

    with ThreadPoolExecutor(4) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))
    results["folders"] = folders
    results["devices"] = devices
    return results


def figures(runs, name):
    found = runs[name]
    assert isinstance(found, dict), f"{name}: {found}"
    return found


# thresholds against a second simulation
def test_switching_points_against_dc_sweep(runs):
    found = figures(runs, "dc")
    sweep = figures(runs, "sweep")
    assert found["qu_point_frac"] * TT.vdd == pytest.approx(sweep["qu_dc"], abs=0.01)
    assert found["qd_point_frac"] * TT.vdd == pytest.approx(sweep["qd_dc"], abs=0.01)


def test_thresholds_against_dc_sweep(runs):
    # VM+ follows QU and VM- follows QD; a swapped edge would put each 0.4 V off
    found = figures(runs, "dc")
    sweep = figures(runs, "sweep")
    assert found["vm_rise_v"] == pytest.approx(sweep["qu_dc"], abs=0.03)
    assert found["vm_fall_v"] == pytest.approx(sweep["qd_dc"], abs=0.03)
    assert sweep["qd_dc"] - sweep["qu_dc"] > 0.3


def test_switching_points_against_device_currents(runs):
    # where the nfets' current at VDD/2 on the output meets the pfet's, from sweeps of each side
    found = figures(runs, "dc")
    estimates = {}
    for stage in ("qu", "qd"):
        gate, n_current = read_waves(runs["folders"][f"{stage}_n"] / "current.txt", 1)
        _, p_current = read_waves(runs["folders"][f"{stage}_p"] / "current.txt", 1)
        balance = np.abs(n_current[0]) - np.abs(p_current[0])
        estimates[stage] = crossing(gate, balance, 0.0, +1)
    assert found["qu_point_frac"] * TT.vdd == pytest.approx(estimates["qu"], abs=0.02)
    assert found["qd_point_frac"] * TT.vdd == pytest.approx(estimates["qd"], abs=0.02)


# counting the changes of Y and its droop
def test_single_change_per_ramp(runs):
    found = figures(runs, "dc")
    assert (found["y_changes_up"], found["y_changes_down"]) == (1, 1)


def test_glitch_counts_three_changes(runs):
    found = figures(runs, "glitch")
    assert (found["y_changes_up"], found["y_changes_down"]) == (3, 3)


@pytest.mark.parametrize("case", ["droop_up", "droop_down"])
def test_droop_takes_the_larger_ramp(runs, case):
    # each case sags by 0.3 VDD on one ramp and not at all on the other
    assert figures(runs, case)["y_droop_frac"] == pytest.approx(0.3, abs=0.01)


def test_missing_probe_fails(runs):
    assert isinstance(runs["no_probe"], spice.SpiceError)


def test_missing_cell_fails(runs):
    assert isinstance(runs["no_cell"], spice.SpiceError)


# delay from the threshold crossings
def test_slow_delays_against_waveforms(runs):
    found = figures(runs, "slow")
    time, (line, y, line_b, y_b) = read_waves(runs["folders"]["slow"] / "waves.txt", 4)
    half = SS.vdd / 2
    line_rise = crossing(time, line, half, +1)
    line_fall = crossing(time, line, half, -1)
    assert found["hdr_rise_ns"] == pytest.approx((crossing(time, y, half, +1) - line_rise) * 1e9, abs=0.003)
    assert found["hdr_fall_ns"] == pytest.approx((crossing(time, y, half, -1) - line_fall) * 1e9, abs=0.003)
    buf2 = (crossing(time, y_b, half, +1) - crossing(time, line_b, half, +1)) * 1e9
    assert found["buf2_rise_ns"] == pytest.approx(buf2, abs=0.003)

    # VM+ lies below VDD/2 and VM- above, so each threshold is met before the line's 50 % point
    assert found["from_vm_rise_ns"] > found["hdr_rise_ns"]
    assert found["from_vm_fall_ns"] > found["hdr_fall_ns"]


def test_slow_edge_is_the_shd_slowest(runs):
    # shd_buf_x8's rise_transition at 1.5 ns and 0.5 pF in its ss Liberty, on the extracted netlist
    library = liberty.parse((ROOT / "lib" / "timingstrip__ss_125C_1v60.lib").read_text())
    (cell,) = liberty.groups(library, "cell", "shd_buf_x8")
    (pin,) = liberty.groups(cell, "pin", "Y")
    (timing,) = liberty.groups(pin, "timing")
    _, values = liberty.table(timing, "rise_transition")
    slowest = values[-1][-1]
    assert figures(runs, "slow")["line_slew_rise_ns"] == pytest.approx(slowest, rel=0.06)


# the system bench
def test_system_input_capacitance_against_gate_area(runs):
    devices = runs["devices"]
    area = gate_area_ff([devices[name] for names in SIDES.values() for name in names])
    assert 0.6 * area < figures(runs, "system")["cin_hdr_ff"] < 1.2 * area


def test_system_edges_differ(runs):
    # the two ratios must differ, or a swapped edge would not show
    found = figures(runs, "system")
    assert abs(found["ratio_rise"] - found["ratio_fall"]) > 0.1
    assert found["ratio_rise"] == pytest.approx(found["delay_rise_ns"] / found["chain_rise_ns"], rel=1e-4)
    assert found["ratio_fall"] == pytest.approx(found["delay_fall_ns"] / found["chain_fall_ns"], rel=1e-4)


def test_system_threshold_delays_against_ngspice_measures(runs):
    found = figures(runs, "system")
    time, line = thresholdtime.read_waves(runs["folders"]["system"] / thresholdtime.WAVES)
    post = thresholdtime.figures(found, time, line, TT_VM_RISE, TT_VM_FALL)
    assert post["shd_to_vm_rise_ns"] == pytest.approx((found["line_vm_rise"] - found["t_rise"]) * 1e9, abs=1e-3)
    assert post["shd_to_vm_fall_ns"] == pytest.approx((found["line_vm_fall"] - found["t_fall"]) * 1e9, abs=1e-3)
    assert post["to_vm_ratio_rise"] == pytest.approx(post["shd_to_vm_rise_ns"] / found["chain_rise_ns"])


def test_system_energy_against_waveforms(runs):
    found = figures(runs, "system")
    time, (vin, supply, load) = read_waves(runs["folders"]["system"] / "waves.txt", 3)
    half = TT.vdd / 2
    start, middle, end = (crossing(time, vin, half, +1, 2), crossing(time, vin, half, -1, 2),
                          crossing(time, vin, half, +1, 3))

    def charge(current, begin, finish):
        keep = (time >= begin) & (time <= finish)
        return np.trapezoid(current[keep], time[keep])

    load_charge = charge(load, start, middle)
    internal = (-charge(supply, start, end) - load_charge) * TT.vdd * 1e15
    assert found["e_int_sys_fj"] == pytest.approx(internal, rel=0.03)

    # the load's share is C VDD squared for the 0.25 pF line
    assert load_charge / TT.vdd == pytest.approx(0.25e-12, rel=0.03)
