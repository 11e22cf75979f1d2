from concurrent.futures import ThreadPoolExecutor

import pytest

from timingstrip import ROOT, netlist, rules, spice
from timingstrip.spice import Corner

# the CI corners and the fast one, cold
CORNERS = (*spice.CORNERS.values(), Corner("ff", 1.95, -40))
WORKERS = 4
TABLE = rules.load()


def used_sizes():
    sizes = set()
    for path in sorted((ROOT / "cells").glob("*.spice")):
        for cell in netlist.parse(path.read_text(), path.name).values():
            sizes.update((mos.device, mos.w, mos.l) for mos in cell.mos)
    return sorted(sizes)


USED = used_sizes()
LONG = sorted((name, w, l) for name, device in TABLE.devices.items() for w, l in device.long)
REFUSED = [("nfet_01v8", 0.36, 0.15, "tt"), ("nfet_01v8", 0.36, 0.15, "ss"), ("nfet_01v8", 0.36, 0.15, "ff"),
           ("pfet_01v8_hvt", 0.42, 0.5, "ss")]


def deck(device, w, l):
    model = TABLE.device(device).model
    # on at vdd, so that every device draws current from the supply
    if device.startswith("nfet"):
        instance = f"xm vdd vdd 0 0 {model} w={w:g} l={l:g}"
    else:
        instance = f"xm 0 0 vdd vdd {model} w={w:g} l={l:g}"
    return "\n".join([
        f"{device} w={w:g} l={l:g} operating point",
        "vsupply vdd 0 {vdd}",
        instance,
        ".control",
        "op",
        "let id_ua = -i(vsupply) * 1e6",
        "echo id_ua = $&id_ua",
        ".endc",
        ".end",
    ])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    corners = {c.process: c for c in CORNERS}
    jobs = sorted({(d, w, l, c.process) for d, w, l in USED + LONG for c in CORNERS} | set(REFUSED))

    # folders are made before the threads start, because pytest's temporary root is not thread-safe
    folders = {job: tmp_path_factory.mktemp("_".join(f"{part:g}" if isinstance(part, float) else part
                                                     for part in job)) for job in jobs}

    def one(job):
        device, w, l, process = job
        try:
            return spice.run(deck(device, w, l), corners[process], folders[job] / "run", expect=["id_ua"])
        except spice.SpiceError as error:
            return error

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(jobs, pool.map(one, jobs)))


def label(size):
    return "-".join(f"{part:g}" if isinstance(part, float) else part for part in size)


def test_cells_use_devices():
    assert USED


@pytest.mark.parametrize("process", [c.process for c in CORNERS])
@pytest.mark.parametrize("size", USED + [s for s in LONG if s not in USED], ids=label)
def test_size_runs(runs, size, process):
    result = runs[size + (process,)]
    assert isinstance(result, dict), f"{label(size)} at {process}: {result}"
    assert result["id_ua"] > 0


@pytest.mark.parametrize("size", USED, ids=label)
def test_size_allowed(size):
    device, w, l = size
    assert TABLE.device(device).allows(w, l)


@pytest.mark.parametrize("job", REFUSED, ids=label)
def test_refused_size_fails(runs, job):
    result = runs[job]
    assert isinstance(result, spice.SpiceError)
    assert "could not find a valid modelname" in str(result) or "Fatal" in str(result)


@pytest.mark.parametrize("job", REFUSED, ids=label)
def test_refused_size_not_allowed(job):
    device, w, l, _ = job
    assert not TABLE.device(device).allows(w, l)
