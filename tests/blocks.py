"""Shared set-up of the layout tests: the cells as the layout gate built them (one layout build:
build/layout/<cell>.gds, its Magic view and the drawn geometry <cell>.geom.json) and the LVS
netlists the LVS gate wrote (build/netlist_lvs/<cell>.spice).  `make test` runs both gates
before pytest; a missing file fails here, it is not rebuilt.  The tests plant faults in copies
of these files (tests/faults) and run each bug and its control through the gate's own entry
point, side by side (env.jobs() at a time).  Copies that are one circuit (the same text after
the header line a maker writes) run once: `one_run_per_circuit`."""
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from faults import layout as fl

from ringvco import env, verify
from ringvco.paths import BUILD


def built(cell, tmp_path_factory=None, netlist=True):
    gds = BUILD / "layout" / f"{cell}.gds"
    geo = BUILD / "layout" / f"{cell}.geom.json"
    assert gds.is_file() and geo.is_file(), f"{gds} or its geometry missing: run `make layout` (make test does)"
    r = {"cell": cell, "gds": gds, "mag": gds.with_suffix(".mag"), "geom": json.loads(geo.read_text())}
    if netlist:
        net = BUILD / "netlist_lvs" / f"{cell}.spice"
        assert net.is_file(), f"{net} missing: run `make lvs` (make test does)"
        r["netlist"] = net
    if tmp_path_factory is not None:
        r["tmp"] = tmp_path_factory.mktemp(cell)
    return r


def side_by_side(fn, cases):
    """fn(case) for every case, env.jobs() at a time (JOBS; a planted bug beside its control);
    results in the order given."""
    cases = list(cases)
    with ThreadPoolExecutor(max_workers=max(1, min(env.jobs(), len(cases)))) as ex:
        return list(ex.map(fn, cases))


def body(path) -> str:
    """A copy's text after its first line (the DELIBERATE TEST BUG / TEST CONTROL header)."""
    return Path(path).read_text().split("\n", 1)[1]


def first_of_circuit(copies: dict) -> dict:
    """{key: copy path} -> {key: the first key whose copy is the same circuit}: copies with the
    same text after their header line (controls of different makers, all left unedited) are
    one circuit, run once."""
    first = {}
    out = {}
    for k, p in copies.items():
        out[k] = first.setdefault(body(p), k)
    return out


def one_run_per_circuit(copies: dict, fn, extra=()) -> dict:
    """fn(key) once per circuit of `copies` (first_of_circuit) and once per key of `extra`, side
    by side; returns {key: (the key that ran, its result)} for every key of both."""
    src = first_of_circuit(copies)
    keys = list(dict.fromkeys(src.values())) + list(extra)
    res = dict(zip(keys, side_by_side(fn, keys)))
    return {**{k: (src[k], res[src[k]]) for k in copies}, **{k: (k, res[k]) for k in extra}}


def lvs_pair(blk, kind, make):
    """make(apply, folder) -> (gds, netlist) of the copy; returns {"bug": r, "control": r} of
    the LVS gate on both (one file name in two folders)."""
    def one(apply):
        d = blk["tmp"] / kind / ("bug" if apply else "control")
        gds, net = make(apply, d)
        r = verify.lvs(gds, blk["cell"], net, run_dir=d / "lvs")
        r["made"] = net.read_text().splitlines()[0] if net != blk["netlist"] else libname(gds)
        return r
    return dict(zip(("bug", "control"), side_by_side(one, (True, False))))


def libname(gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    return dict((m.name, m.value) for m in ly.each_meta_info()).get("libname", "")


def plant_gds(blk, fault, **kw):
    def make(apply, d):
        out = d / f"{blk['cell']}.gds"
        fl.plant(blk["gds"], out, blk["cell"], fault, apply=apply, **kw)
        return out, blk["netlist"]
    return make


def check_pair(res, *marks):
    bug, ctl = res["bug"], res["control"]
    assert ctl["ok"], f"control failed, the case is no test: {ctl['verdict']}"
    assert ctl["made"].startswith("TEST CONTROL") or ctl["made"].startswith("* TEST CONTROL"), ctl["made"]
    assert "DELIBERATE TEST BUG" in bug["made"], bug["made"]
    assert not bug["ok"], bug["verdict"]
    for m in marks:
        assert m in bug["verdict"], (m, bug["verdict"])
