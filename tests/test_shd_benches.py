import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from timingstrip import ROOT, netlist, shd_study, spice
from timingstrip.handcalc import gate_area_ff
from waves import crossing, read_waves, with_waves

# the module's fixtures run once, on one worker
pytestmark = pytest.mark.xdist_group("shd_benches")

BENCHES = ROOT / "benches"
CASES = Path(__file__).parent / "cases" / "spice"
TT = spice.CORNERS["tt_027C_1v80"]
SS = spice.CORNERS["ss_125C_1v60"]
# listed miss: on the schematic at tt, the rising drive window ends before Y at 0.5 pF reaches 90 %
# of VDD, so no full high pulse exists there; after extraction the window covers it at both CI
# corners (rows shd_window_rise and shd_full_high)
TT_WINDOW_MISS = pytest.mark.xfail(reason="listed miss: the schematic's rising drive window does not cover 0.5 pF at tt",
                                   strict=False)
CELL = "shd_buf_x8"
# pulse spacing at which both final drivers overlap, so that the crowbar charge is large
SHORT_PULSE = "0.6n"


def bench(name, **params):
    text = (BENCHES / f"{name}.sp").read_text()
    for key, value in params.items():
        text, count = re.subn(rf"^\.param {key}=.*$", f".param {key}={value}", text, flags=re.MULTILINE)
        assert count == 1, f"{name} has no parameter {key}"
    return text


def spec_rows():
    """The project's rows and the locked ones that its configuration includes."""
    top = tomllib.loads((ROOT / "signoff" / "timingstrip.toml").read_text())
    locked = tomllib.loads((ROOT / top["include"]).read_text())
    return top.get("spec", []) + locked.get("spec", [])


def spec_row(name):
    rows = [row for row in spec_rows() if row["name"] == name]
    assert len(rows) == 1, f"no single row {name}"
    return rows[0]


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    return shd_study.kit_cells(tmp_path_factory.mktemp("kit"))


@pytest.fixture(scope="module")
def runs(tmp_path_factory, kit):
    schematic = spice.schematic(CELL)
    stage_waves = ["v(in)", "v(y)", "v(ytap)", "v(xdut.b1)", "i(vshd)", "i(vload_shd)"]
    long_pulse = "* nulling and drive window from one long pulse\ntran 2p $&tstop\n"
    assert bench("shd_pulse").count(long_pulse) == 1
    pulse = bench("shd_pulse", tries=8).replace(long_pulse, long_pulse + "wrdata waves.txt v(a) v(xdut.b1) v(xdut.b2)\n")
    jobs = {
        "dc": (bench("shd_dc"), [schematic], ["y_low_frac", "y_high_frac"]),
        "dc_keeper": (bench("shd_dc"), [CASES / "shd_buf_x8_keeper.spice"], ["y_low_frac", "y_high_frac"]),
        "stage": (with_waves(bench("shd_stage"), stage_waves), [schematic, kit], ["delay_rise_ns"]),
        "stage_short": (bench("shd_stage", tpulse=SHORT_PULSE), [schematic, kit], ["crowbar_rise_pct"]),
        "direct_short": ((CASES / "shd_crowbar_direct.sp").read_text(), [schematic, kit], ["direct_rise_pct"]),
        "pulse_unsettled": (bench("shd_pulse", tsettle="0.05n", tries=0), [schematic], ["null_rise_ns"]),
        "pulse": (pulse, [schematic], ["null_rise_ns", "null_fall_ns"]),
        "pulse_ss": (bench("shd_pulse", tries=8), [schematic], ["full_high_ns", "full_low_ns"]),
        "no_cell": (bench("shd_dc"), [], []),
        "stuck": (bench("shd_stage"), [CASES / "shd_buf_x8_stuck.spice", kit], ["cin_a_ff"]),
    }
    folders = {name: tmp_path_factory.mktemp(name) / "run" for name in jobs}

    def one(name):
        deck, cells, expect = jobs[name]
        corner = SS if name.endswith("_ss") else TT
        try:
            return spice.run(deck, corner, folders[name], cells=cells, expect=expect, repeated=["crowbar_pct"])
        except spice.SpiceError as error:
            return error

    with ThreadPoolExecutor(4) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))
    results["folders"] = folders
    return results


def figures(runs, name):
    found = runs[name]
    assert isinstance(found, dict), f"{name}: {found}"
    return found


# what the benches hold about the cell
def test_copies_match_final_stage():
    text = (BENCHES / "shd_stage.sp").read_text()
    cell = {m.name: m for m in netlist.load(CELL).mos}
    for copy, device in (("xcopy_n", "xn3"), ("xcopy_p", "xp3")):
        line = re.search(rf"^{copy}\s.*$", text, re.MULTILINE).group(0)
        values = dict(re.findall(r"(\w)=(\S+)", line))
        mos = cell[device]
        assert f"sky130_fd_pr__{mos.device}" in line
        assert (float(values["w"]), float(values["l"]), int(values["m"])) == (mos.w, mos.l, mos.m)


def test_taper_chain_in_kit_units():
    units = []
    for stage in range(1, 5):
        n_w, n_l, n_m = shd_study.chain_stage(f"xn{stage}")
        p_w, p_l, p_m = shd_study.chain_stage(f"xp{stage}")
        assert (n_w, p_w, n_l, p_l) == (0.65, 1.0, 0.15, 0.15) and n_m == p_m
        units.append(n_m)
    assert units == [1, 3.2, 10.5, 34]


def test_stated_pulse_width_bounds_pulse_rows():
    stated = float(re.search(r"^\.param tpulse=([0-9.]+)n$", (BENCHES / "shd_stage.sp").read_text(),
                             re.MULTILINE).group(1))
    for row in ("shd_null_rise", "shd_null_fall", "shd_full_high", "shd_full_low"):
        assert spec_row(row)["max"] == stated


# output level
def test_dc_levels(runs):
    found = figures(runs, "dc")
    assert found["y_low_frac"] < spec_row("shd_dc_low")["max"]
    assert found["y_high_frac"] > spec_row("shd_dc_high")["min"]


def test_dc_keeper_fails_a_level(runs):
    # a final stage held by a cross-coupled keeper has no defined level from .op
    found = figures(runs, "dc_keeper")
    assert found["y_low_frac"] > spec_row("shd_dc_low")["max"] or found["y_high_frac"] < spec_row("shd_dc_high")["min"]


def test_cell_missing_fails(runs):
    assert isinstance(runs["no_cell"], spice.SpiceError)


def test_missing_crossing_prints_no_figure(runs):
    # Y never moves: the delay, slew and ratio figures must be absent, so that their rows fail,
    # while the chain's own figures are still printed
    found = figures(runs, "stuck")
    for name in ("delay_rise_ns", "delay_fall_ns", "slew_rise_ns", "slew_fall_ns", "ratio_rise", "ratio_fall",
                 "ratio_rise_30", "ratio_fall_70", "final_rise_ns", "final_fall_ns"):
        assert name not in found, name
    assert found["taper_rise_ns"] > 0


# crowbar against the cell's own device currents in a second run
def test_crowbar_against_device_currents(runs):
    copy = figures(runs, "stage_short")
    direct = figures(runs, "direct_short")
    assert copy["crowbar_rise_pct"] == pytest.approx(direct["direct_rise_pct"], rel=0.03)
    assert copy["crowbar_fall_pct"] == pytest.approx(direct["direct_fall_pct"], rel=0.03)
    assert sorted(copy["crowbar_pct"]) == sorted([copy["crowbar_rise_pct"], copy["crowbar_fall_pct"]])


def test_crowbar_edges_differ_at_the_check_point(runs):
    # the two edges must differ by more than the tolerance, or a swapped edge would pass
    direct = figures(runs, "direct_short")
    assert abs(direct["direct_rise_pct"] - direct["direct_fall_pct"]) > 0.06 * direct["direct_rise_pct"]


def test_crowbar_small_at_stated_width(runs):
    found = figures(runs, "stage")
    assert max(found["crowbar_pct"]) < spec_row("shd_crowbar")["max"]


# stage delay against crossings read from the waveforms
def test_delays_against_waveforms(runs):
    found = figures(runs, "stage")
    time, (vin, y, ytap, *_) = read_waves(runs["folders"]["stage"] / "waves.txt", 6)
    half = vin.max() / 2
    start_rise = crossing(time, vin, half, +1, 2)
    start_fall = crossing(time, vin, half, -1, 2)
    rise = (crossing(time, y, half, +1, 2) - start_rise) * 1e9
    fall = (crossing(time, y, half, -1, 2) - start_fall) * 1e9
    taper = (crossing(time, ytap, half, +1, 2) - start_rise) * 1e9
    assert found["delay_rise_ns"] == pytest.approx(rise, rel=0.01)
    assert found["delay_fall_ns"] == pytest.approx(fall, rel=0.01)
    assert found["ratio_rise"] == pytest.approx(rise / taper, rel=0.01)
    # the edges differ by more than the tolerance, so a swap is caught
    assert abs(rise - fall) > 0.02 * rise


def test_final_stage_against_saturation_current(runs, tmp_path):
    # b1 at half swing to Y at half swing, against C_L times VDD / 2 over the p3 saturation current
    time, (vin, y, _, b1, *_) = read_waves(runs["folders"]["stage"] / "waves.txt", 6)
    half = vin.max() / 2
    measured = crossing(time, y, half, +1, 2) - crossing(time, b1, half, -1, 2)
    assert figures(runs, "stage")["final_rise_ns"] == pytest.approx(measured * 1e9, rel=0.01)
    current = shd_study.factors(tmp_path, corners=[TT], workers=1)[0]["i_p3_ua"] * 1e-6
    hand = 0.25e-12 * half / current
    assert measured == pytest.approx(hand, rel=0.4)


# input capacitance and the load's charge against hand figures
def test_input_capacitance_against_gate_area(runs):
    found = figures(runs, "stage")
    gates = [m for m in netlist.load(CELL).mos if m.gate == "A"]
    assert found["cin_a_ff"] == pytest.approx(gate_area_ff(gates), rel=0.3)


def test_energy_against_waveforms(runs):
    found = figures(runs, "stage")
    time, (vin, _, _, _, supply, load) = read_waves(runs["folders"]["stage"] / "waves.txt", 6)
    half = vin.max() / 2
    start, middle, end = (crossing(time, vin, half, +1, 2), crossing(time, vin, half, -1, 2),
                          crossing(time, vin, half, +1, 3))

    def charge(current, begin, finish):
        keep = (time >= begin) & (time <= finish)
        return np.trapezoid(current[keep], time[keep])

    total = -charge(supply, start, end) * 2 * half * 1e15
    internal = total - charge(load, start, middle) * 2 * half * 1e15
    assert found["e_shd_fj"] == pytest.approx(total, rel=0.02)
    assert found["e_int_shd_fj"] == pytest.approx(internal, rel=0.03)


def test_load_charge_is_c_times_vdd(runs):
    found = figures(runs, "stage")
    assert found["q_load_tap"] == pytest.approx(0.25e-12 * TT.vdd, rel=0.02)
    assert found["e_taper_fj"] > found["q_load_tap"] * TT.vdd * 1e15


# pulse bench
def test_nulling_time_against_waveforms(runs):
    found = figures(runs, "pulse")
    time, (a, b1, b2) = read_waves(runs["folders"]["pulse"] / "waves.txt", 3)
    swing = a.max()
    rise = crossing(time, b1, 0.9 * swing, +1, 1) - crossing(time, a, swing / 2, +1, 1)
    fall = crossing(time, b2, 0.1 * swing, -1, 1) - crossing(time, a, swing / 2, -1, 1)
    assert found["null_rise_ns"] == pytest.approx(rise * 1e9, rel=0.01)
    assert found["null_fall_ns"] == pytest.approx(fall * 1e9, rel=0.01)


def test_unbracketed_search_prints_nothing(runs):
    found = figures(runs, "pulse_unsettled")
    assert "full_high_ns" not in found and "full_low_ns" not in found


@TT_WINDOW_MISS
def test_full_pulses_at_tt(runs):
    found = figures(runs, "pulse")
    assert "full_high_ns" in found and "full_low_ns" in found and "window_margin_rise_ns" in found


@TT_WINDOW_MISS
def test_full_pulse_limit(runs, tmp_path):
    check_full_pulse_limit(figures(runs, "pulse"), TT, tmp_path)


def test_full_pulse_limit_at_ss(runs, tmp_path):
    check_full_pulse_limit(figures(runs, "pulse_ss"), SS, tmp_path)


def check_full_pulse_limit(found, corner, tmp_path):
    for edge in ("full_high_ns", "full_low_ns"):
        assert edge in found, edge
    # a run bracketed just either side of the answer must bracket, one just past it must not
    jobs = {}
    for edge, level in (("full_high_ns", 0), ("full_low_ns", 1)):
        width = found[edge]
        jobs[f"{edge}_around"] = bench("shd_pulse", tries=0, shortest=f"{width * 0.95:.4f}n",
                                       longest=f"{width * 1.03:.4f}n")
        jobs[f"{edge}_below"] = bench("shd_pulse", tries=0, shortest=f"{width * 0.90:.4f}n",
                                      longest=f"{width * 0.95:.4f}n")

    def one(name):
        return spice.run(jobs[name], corner, tmp_path / name, cells=[spice.schematic(CELL)])

    with ThreadPoolExecutor(4) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))
    for edge in ("full_high_ns", "full_low_ns"):
        assert edge in results[f"{edge}_around"], edge
        assert edge not in results[f"{edge}_below"], edge

