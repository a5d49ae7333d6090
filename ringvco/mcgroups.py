"""Where the Monte Carlo phase-spacing error comes from: mismatch switched on one device group
at a time (study for the next core revision; no row reads it).

    python -m ringvco.mcgroups [--runs 40] [--corner tt] [--groups main_n,main_p,...]

The kit's mismatch models scale each instance's draw by `mm_ok`; with `mm_ok=0` on every
instance outside group G, a run carries G's mismatch alone.  The draws are NOT the same
sample as the all-devices run of the same seed (measured: the per-seed sum of the group
errors misses the all-devices error by more than its own rms, 2.6 against 1.4 deg, tt,
24 seeds), so the groups are independent samples: each group's rms estimates its own
contribution, and for small errors rms_all^2 ~ sum_G rms_G^2 (the 'sum_of_parts' line
against 'all').  Each rms carries a bootstrap interval over the seeds (16-84 %).

Groups (the stage's device names, ringvco/cells.py): main inverters MN1/MN2 (main_n),
MP1/MP2 (main_p); feed-forward MN3/MN4 (ff_n), MP3/MP4 (ff_p); latch MN5/MN6 (latch_n),
MP5/MP6 (latch_p); 'main', 'ff' and 'latch' take both polarities; everything else (ring sources, rail capacitor, reference, trim DAC, V-to-I,
replica, resistors) as 'bias'.  The runs are the `ringvco.mc` deck (forced even-mode start,
centring code and Vtune of the corner from build/bench_detail.json, spacing measured over
25-30 ns) on a netlist rewritten in build/mcgroups/.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import corners as C
from .mc import deck, measure
from .measure import SPACING, MeasureError
from .ngspice import run_many
from .paths import BUILD

GROUPS = {
    "main_n": {"XMN1", "XMN2"}, "main_p": {"XMP1", "XMP2"},
    "ff_n": {"XMN3", "XMN4"}, "ff_p": {"XMP3", "XMP4"},
    "latch_n": {"XMN5", "XMN6"}, "latch_p": {"XMP5", "XMP6"},
}
STAGE_DEVICES = set().union(*GROUPS.values())
for _g in ("main", "ff", "latch"):     # both polarities of one stage device group
    GROUPS[_g] = GROUPS[f"{_g}_n"] | GROUPS[f"{_g}_p"]
DEFAULT = ["all", "main_n", "main_p", "ff_n", "ff_p", "latch", "bias"]
DEVICE = re.compile(r"^(X\S+)\s.*\b(sg13_lv_nmos|sg13_lv_pmos|rhigh)\b", re.I)
# any other kit device carries its own mismatch, which `restrict` could not switch off
OTHER_KIT = re.compile(r"^X\S+\s.*\b(sg13_\w+|rppd|rsil|cap_\w*cmim)\b", re.I)


def restrict(netlist: str, group: str) -> str:
    """The netlist with mm_ok=0 on every mismatch-modelled instance outside `group`
    ('all' keeps every instance's mismatch).  Raises if the group matches no instance."""
    out, sub, hit = [], None, 0
    for line in netlist.splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            sub = line.split()[1]
        elif low.startswith(".ends"):
            sub = None
        m = DEVICE.match(line)
        if not m and OTHER_KIT.match(line):
            raise ValueError(f"mismatch of this device is not handled by the group study: {line.strip()}")
        if m and group != "all":
            name = m.group(1).upper()
            in_stage = sub == "stage" and name in STAGE_DEVICES
            mine = (in_stage and name in GROUPS.get(group, ())) or (group == "bias" and not in_stage)
            if mine:
                hit += 1
            else:
                line += " mm_ok=0"
        out.append(line)
    if group != "all" and hit == 0:
        raise ValueError(f"group {group!r} matches no instance")
    return "\n".join(out) + "\n"


def run(runs=40, corner="tt", groups=None, seed0=1, detail=BUILD / "bench_detail.json"):
    from .cells import build_netlist
    if not Path(detail).is_file():
        raise SystemExit(f"ERROR: {detail} missing (centring code and Vtune per corner): run `make sim` first")
    src = build_netlist()
    det = json.loads(Path(detail).read_text())
    if corner not in det:
        raise SystemExit(f"ERROR: {detail} has no centring point for {corner}: run `make sim` first")
    code, vt = det[corner]["centre"], det[corner]["vt_c"]
    c = C.load()[corner]
    groups = list(groups or DEFAULT)
    odir = BUILD / "mcgroups"
    odir.mkdir(parents=True, exist_ok=True)
    jobs = []
    for gname in groups:
        dut = odir / f"vco_core_{gname}.spice"
        dut.write_text(restrict(src.read_text(), gname))
        jobs += [(deck(c, dut, code, vt, s), f"mcg_{corner}_{gname}_{s}", ("mc.txt",))
                 for s in range(seed0, seed0 + runs)]
    t0 = time.monotonic()
    dirs, errs = run_many(jobs, label="mcgroups", fail_fast=False)
    res = {}
    for gname in groups:
        sp, fails = {}, []
        for s in range(seed0, seed0 + runs):
            name = f"mcg_{corner}_{gname}_{s}"
            try:
                if name not in dirs:
                    raise MeasureError(errs.get(name, "simulation failed"))
                sp[s] = measure(dirs[name])["spacing"]
            except MeasureError as e:
                fails.append(f"seed {s}: {e}")
        if fails:
            raise SystemExit(f"ERROR mcgroups {gname}: {len(fails)} runs failed: {'; '.join(fails)[:300]}")
        err = np.array([sp[s] for s in sorted(sp)]) - SPACING
        res[gname] = dict(rms=float(np.sqrt(np.mean(err ** 2))), ci=bootstrap(err), err=err.tolist())
    parts = [g for g in groups if g != "all"]
    summary = {g: res[g]["rms"] for g in groups}
    if "all" in res and parts:
        summary["sum_of_parts"] = float(np.sqrt(sum(res[g]["rms"] ** 2 for g in parts)))
    meta = dict(corner=corner, temp=c.temp_c, vdd=c.vdd, code=code, vtune=vt, runs=runs, seed0=seed0,
                wall_s=round(time.monotonic() - t0))
    (odir / f"summary_{corner}.json").write_text(json.dumps(dict(meta=meta, summary=summary, runs=res), indent=1))
    print(f"mcgroups {corner} ({c.temp_c} C, {c.vdd} V, code {code}, Vtune {vt:.3f} V), seeds {seed0}-"
          f"{seed0 + runs - 1}, {meta['wall_s']} s:", file=sys.stderr)
    print(table(summary, res, parts), file=sys.stderr)
    return summary


def bootstrap(err: np.ndarray, n=2000, rng=np.random.default_rng(0)) -> list[float]:
    """16-84 % interval of the rms over the seeds (rows of err resampled)."""
    k = len(err)
    r = [np.sqrt(np.mean(err[rng.integers(0, k, k)] ** 2)) for _ in range(n)]
    return [float(np.percentile(r, 16)), float(np.percentile(r, 84))]


def table(summary: dict, res: dict, parts: list) -> str:
    lines = ["| group | spacing error rms [deg] | 16-84 % | share of the summed variance |",
             "|---|---|---|---|"]
    tot = sum(res[g]["rms"] ** 2 for g in parts)
    for g in summary:
        if g in res:
            lo, hi = res[g]["ci"]
            share = f"{100 * res[g]['rms'] ** 2 / tot:.0f} %" if g in parts else "-"
            lines.append(f"| {g} | {res[g]['rms']:.3f} | {lo:.2f}-{hi:.2f} | {share} |")
    if "sum_of_parts" in summary:
        lines.append(f"| sqrt(sum of the parts^2) | {summary['sum_of_parts']:.3f} | | |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--runs", type=int, default=40)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seed0", type=int, default=1)
    ap.add_argument("--detail", type=Path, default=BUILD / "bench_detail.json",
                    help="centring code and Vtune per corner (default: build/bench_detail.json of `make sim`)")
    ap.add_argument("--groups", default="", help=f"comma list (default: {','.join(DEFAULT)})")
    a = ap.parse_args(argv)
    run(a.runs, a.corner, [g for g in a.groups.split(",") if g] or None, a.seed0, a.detail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
