"""Spec checker: hold measured results against spec/spec.csv, with the one list of unmet
figures, spec/unmet.csv.

    python -m ringvco.check --level ci|check [--gate NAME ...] [--report FILE]
    python -m ringvco.check --source schematic --results FILE ... [--form F] [--blocks core]
                            [--ids bench|ID,...] [--corners ci|full|tt,ss] [--report FILE]
    python -m ringvco.check --unmet-only      # print spec/unmet.csv and its row count

Every measured figure is produced by a gate (GATES below: the make target that runs the
bench, the results file it writes, the source and the form it measures at each level).
`--level ci` is what CI runs (`make test`), `--level check` what `make check` runs; the
forms differ only by count (Monte Carlo runs, trim codes and time step of the extracted core).
For every spec row a gate measures, every corner of the row and the gate's source and form,
the value is held against the limit (the brief's figure printed beside it):

  PASS                value within the limit, not listed
  FAIL                out of the limit (or failed by name, 'FAILED: ...') and not listed
  UNMET (listed)      out of the limit and listed in spec/unmet.csv: does not fail the run
  FAIL (listed, passes)  listed but within the limit: the list must lose that row
  FAIL (no measurement / unparsable / non-finite)  never excused by the list

The list is always exact: a key (id, corner, source, form) of spec/unmet.csv must name a row,
a corner and a source of the table; its limit and brief columns must equal the table's.  Rows
of the list that no gate measures at this level are printed as such.  The model (hand
analysis) is compared with simulation (tests/test_model_vs_ngspice.py), never with the table.
Exit 1 on any FAIL or table error.
"""
from __future__ import annotations

import argparse
import csv
import io
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import brief
from . import corners as C
from . import results as R
from . import spec as S
from .paths import BUILD, RESULTS, ROOT, SPEC_CSV, SPEC_DIR

SOURCES = ("schematic", "mc", "layout", "pex", "rev3")   # measured; 'model' is never checked here
# rev3: the revision-3 core (issue 35): ring3 as Magic extracts it, driven by its bias3 at schematic level
LEVELS = ("ci", "check")
UNMET_CSV = SPEC_DIR / "unmet.csv"
UNMET_COLS = ["id", "corner", "source", "form", "value", "limit", "brief", "why", "closes_with"]
NOT_MEASURED = "not measured"          # the value of a listed row that no gate measures


@dataclass(frozen=True)
class Gate:
    """One measured set of rows: made by `make <target>`, written to build/results/<results>."""
    target: str
    results: str
    source: str
    form: dict                 # level -> form written by the bench at that level
    ids: tuple = ()            # row ids; () = every row of `blocks` that lists `source`
    blocks: tuple = ()
    corners: str = "ci"        # corner set within each row's own corners
    what: str = field(default="", compare=False)

    def rows(self, table):
        return [r for r in table if self.source in r["sources"].split()
                and (not self.ids or r["id"] in self.ids)
                and (not self.blocks or r["block"] in self.blocks)]


# Forms that depend on the level (one place; the Makefile passes --level to the benches).
MC_RUNS = {"ci": 30, "check": 500}
CORE_FORM = {"ci": "ci", "check": "short"}      # ringvco.benches.FORMS
MUX_FORM = {"ci": "ci", "check": "short"}       # ringvco.muxbench.FORMS
PN_FORM = {"ci": "ci", "check": "short"}        # ringvco.pnbench.FORMS
ONE = {"ci": "short", "check": "short"}         # benches with one form
RING_MC_RUNS = {"ci": 30, "check": 30}          # the revision-3 ring's Monte Carlo (issue 14)
RING_ROWS = ("RING_FMAX", "RING_FMIN", "RING_IDD", "RING_PHASE_NOM", "RING_START")
CORE3_ROWS = brief.CORE3_ROWS

# The corner set every gate runs at each level (one place).  The Makefile passes `--corners ci`
# to every bench at both levels (tests/test_checker.py holds it to this); the table's other
# corners (sf, fs) of an 'all' row are measured by no gate and stand in spec/unmet.csv as
# not measured (form '-').
LEVEL_CORNERS = {"ci": "ci", "check": "ci"}

# Forms that a row's conditions (or the statement of work) name and that no gate runs yet:
# (row id, source) -> form.  Each such (row, corner, source, form) is measured by a gate at some
# level or listed in spec/unmet.csv as not measured under that form.
NAMED_FORMS = {
    ("CORE_KVCO_RATIO", "schematic"): "full",   # 'df/dVtune at 7 points' (the gates run 3)
    ("CORE_KVCO_RATIO", "pex"): "full",
    ("CORE_PN", "schematic"): "full",           # requirement 3: the long-record phase-noise form
}

GATES = (
    Gate("sim", "schematic.csv", "schematic", CORE_FORM, ids=brief.BENCH_ROWS,
         what="core benches on the schematic netlist"),
    Gate("pn-short", "schematic_pn.csv", "schematic", PN_FORM, ids=("CORE_PN",),
         what="phase noise, short form"),
    Gate("mc-sim", "mc.csv", "mc", {k: f"runs{n}" for k, n in MC_RUNS.items()},
         ids=("CORE_PHASE_RMS",), what="Monte Carlo mismatch, fixed seeds"),
    Gate("area", "layout.csv", "layout", {"ci": "gds", "check": "gds"}, ids=("CORE_AREA",),
         what="core bounding box from the GDS (KLayout)"),
    Gate("pex", "pex.csv", "pex", CORE_FORM, ids=brief.BENCH_ROWS + ("CORE_AREA",),
         what="core benches on the extracted netlist; area as Magic extracted it"),
    Gate("reg-func", "treg.csv", "schematic", {"ci": "sim", "check": "sim"}, blocks=("treg",),
         what="trim register RTL and gate-level benches"),
    Gate("buf-sim", "buf50.csv", "schematic", ONE, blocks=("buf50",), what="50-ohm buffer bench"),
    Gate("buf-pex-sim", "buf50_pex.csv", "pex", ONE, blocks=("buf50",),
         what="50-ohm buffer, extracted"),
    Gate("div-sim", "div4.csv", "schematic", ONE, blocks=("div4",), what="divide-by-4 bench"),
    Gate("div-pex-sim", "div4_pex.csv", "pex", ONE, blocks=("div4",),
         what="divide-by-4, extracted"),
    Gate("mux-sim", "amux.csv", "schematic", MUX_FORM, blocks=("amux",),
         what="analog test mux with the core"),
    Gate("mux-pex-sim", "amux_pex.csv", "pex", MUX_FORM, blocks=("amux",),
         what="analog test mux, extracted, with the core"),
    Gate("ring-sim", "ring3.csv", "schematic", ONE, ids=RING_ROWS,
         what="revision-3 ring alone (schematic), ideal tail-gate voltage"),
    Gate("ring-pex", "ring3_pex.csv", "pex", ONE, ids=RING_ROWS,
         what="revision-3 ring alone, Magic RC extraction"),
    Gate("ring-mc", "ring3_mc.csv", "pex", {k: f"runs{n}" for k, n in RING_MC_RUNS.items()},
         ids=("RING_PHASE_RMS", "RING_START"),
         what="revision-3 ring, extracted, Monte Carlo: 3 starts per seed"),
    Gate("ring-pn", "ring3_pn.csv", "pex", ONE, ids=("RING_PN",),
         what="revision-3 ring alone, extracted: its own phase-noise floor, ideal noiseless vbp"),
    Gate("core3-sim", "core3.csv", "rev3", ONE, ids=CORE3_ROWS,
         what="revision-3 core (extracted ring3 + bias3): 16 trim codes, 7-point KVCO, current"),
    Gate("core3-start", "core3_start.csv", "rev3", ONE, ids=brief.CORE3_START_ROWS,
         what="revision-3 core with its start path: start-ups (ramp, even), static pushing"),
    Gate("core3-pn", "core3_pn.csv", "rev3", ONE, ids=("CORE_PN",),
         what="revision-3 core: RING_PN's floor (+) every bias device's noise (.noise), df/dI"),
)
GATE_BY_TARGET = {g.target: g for g in GATES}


def form_for(target: str, level: str) -> str:
    """The form gate `target` measures at `level` (what its bench is run with)."""
    if level not in LEVELS:
        raise CheckError(f"level {level!r}: one of {LEVELS}")
    return GATE_BY_TARGET[target].form[level]


class CheckError(RuntimeError):
    pass


def _fmt(x):
    return "" if x is None else f"{x:g}"


def limit_text(lo, hi) -> str:
    """A limit as the list writes it: 'min 30', 'max 1.5', 'min 4 max 4', or '-'."""
    parts = ([f"min {_fmt(lo)}"] if lo is not None else []) + ([f"max {_fmt(hi)}"] if hi is not None else [])
    return " ".join(parts) or "-"


def origin_limits(rid):
    """(min, max) of a row as first recorded (ringvco.brief): its derived limit, else the
    brief's figure.  Milestone 1 confirmed every limit unchanged and the rows added since
    took theirs once, so every row of the table must hold exactly this."""
    b = next((x for x in brief.ROWS if x[0] == rid), None)
    if b is None:
        return None
    dmin, dmax = brief.DERIVED.get(rid, (b[5], b[6]))
    return S._num(dmin), S._num(dmax)


def integrity(rows, status=""):
    """Problems with the table itself: a dropped row, a row with no recorded origin, a changed
    brief figure, a row without a limit, and any limit that differs from its origin."""
    errs = []
    ids = {r["id"]: r for r in rows}
    if "FROZEN" in status:
        unset = [r["id"] for r in rows if not (r["revised"] or "").strip()]
        if unset:
            errs.append(f"table FROZEN but rows without a milestone record: {unset}")
    known = {b[0] for b in brief.ROWS}
    for r in rows:
        if r["id"] not in known:
            errs.append(f"{r['id']}: a row of {SPEC_CSV.name} with no recorded origin in ringvco.brief")
    for b in brief.ROWS:
        rid, bmin, bmax = b[0], S._num(b[5]), S._num(b[6])
        if rid not in ids:
            errs.append(f"{rid}: row dropped from {SPEC_CSV.name} (every brief row must stay)")
            continue
        r = ids[rid]
        if r["brief_min"] != bmin or r["brief_max"] != bmax:
            errs.append(f"{rid}: brief figure changed in the table "
                        f"({r['brief_min']},{r['brief_max']} vs brief {bmin},{bmax})")
        if r["min"] is None and r["max"] is None:
            errs.append(f"{rid}: no limit (a check that cannot fail)")
        if (r["revised"] or "").strip() and not (r["reason"] or "").strip():
            errs.append(f"{rid}: revised without a written reason")
        if rid in brief.ADDED and r["revised"] != brief.ADDED[rid][0]:
            errs.append(f"{rid}: added row's record '{r['revised']}' is not '{brief.ADDED[rid][0]}'")
        omin, omax = origin_limits(rid)
        if r["min"] != omin or r["max"] != omax:
            errs.append(f"{rid}: limit [{r['min']},{r['max']}] differs from its origin "
                        f"[{omin},{omax}] (brief figure or derived limit, ringvco.brief): "
                        f"a limit never moves")
    return errs


# ---------------------------------------------------------------- the unmet list
def read_unmet(path: Path | None, rows) -> tuple[dict, list[str]]:
    """{(id, corner, source, form): row dict} and the list's own errors (unknown row, corner or
    source, a limit or brief figure that differs from the table's, empty reason, duplicate)."""
    if path is None:
        return {}, []
    path = Path(path)
    if not path.is_file():
        return {}, [f"{path} does not exist (an empty list is a header line)"]
    lines = [l for l in path.read_text().splitlines() if l.strip() and not l.startswith("#")]
    rd = csv.DictReader(lines)
    if rd.fieldnames != UNMET_COLS:
        return {}, [f"{path}: header {rd.fieldnames} is not {','.join(UNMET_COLS)}"]
    table = {r["id"]: r for r in rows}
    out, errs = {}, []
    for n, u in enumerate(rd, 2):
        if None in u or any(v is None for v in u.values()):
            given = sum(v is not None for k, v in u.items() if k is not None) + len(u.get(None) or [])
            errs.append(f"{path.name} line {n}: {given} fields, not {len(UNMET_COLS)}")
            continue
        key = (u["id"], u["corner"], u["source"], u["form"])
        r = table.get(u["id"])
        where = f"{path.name} {','.join(key)}"
        if u["source"] == SOW:
            errs += _sow_row_errors(u, where)
            if key in out:
                errs.append(f"{where}: listed twice")
            out[key] = u
            continue
        if r is None:
            errs.append(f"{where}: no such row in the table")
            continue
        if key in out:
            errs.append(f"{where}: listed twice")
        if u["source"] not in r["sources"].split() or u["source"] not in SOURCES:
            errs.append(f"{where}: source {u['source']} is not a measured source of the row "
                        f"({r['sources']})")
        if u["corner"] not in S.row_corners(r, C.names("full")):
            errs.append(f"{where}: corner {u['corner']} is not a corner of the row ({r['corners']})")
        if u["limit"] != limit_text(r["min"], r["max"]):
            errs.append(f"{where}: limit '{u['limit']}' differs from the table's "
                        f"'{limit_text(r['min'], r['max'])}'")
        if u["brief"] != limit_text(r["brief_min"], r["brief_max"]):
            errs.append(f"{where}: brief figure '{u['brief']}' differs from the table's "
                        f"'{limit_text(r['brief_min'], r['brief_max'])}'")
        if not u["why"].strip() or not u["closes_with"].strip() or not u["value"].strip():
            errs.append(f"{where}: value, why and closes_with must be written")
        out[key] = u
    return out, errs


# ---------------------------------------------------------------- items of the statement of work
SOW = "sow"                  # the source of a list row that is an item not built
NOT_BUILT = "not built"      # its value
ITEM_BY_KEY = {i[0]: i for i in brief.ITEMS}


def _sow_row_errors(u, where) -> list[str]:
    it = ITEM_BY_KEY.get(u["id"])
    if it is None:
        return [f"{where}: no such item of the statement of work (ringvco.brief.ITEMS)"]
    errs = []
    want = dict(corner="-", form="-", value=NOT_BUILT, limit="-", brief=it[1])
    for col, v in want.items():
        if u[col] != v:
            errs.append(f"{where}: {col} '{u[col]}' is not '{v}' (an item not built)")
    if not u["why"].strip() or not u["closes_with"].strip():
        errs.append(f"{where}: why and closes_with must be written")
    return errs


def makefile_gates(root: Path = ROOT) -> set[str]:
    """The gates `make gates` runs: the Makefile's MEASURE and VERIFY lists."""
    mk = (Path(root) / "Makefile").read_text()
    out = set()
    for var in ("MEASURE", "VERIFY"):
        m = re.search(rf"^{var} := (.*)$", mk, re.M)
        if not m:
            raise CheckError(f"Makefile: no '{var} :=' line (the gate lists)")
        out |= set(m.group(1).split())
    return out


def evidence_missing(item, root: Path = ROOT) -> list[str]:
    """The pieces of an item's evidence that are not there (empty: the item is built)."""
    root = Path(root)
    gates = makefile_gates(root)
    miss = []
    for ev in item[3]:
        kind, _, what = ev.partition(":")
        if kind == "path":
            ok = (root / what).exists()
        elif kind == "make":
            ok = what in gates
        elif kind == "test":
            f, _, name = what.partition("::")
            ok = (root / f).is_file() and re.search(rf"^def {re.escape(name)}\(",
                                                    (root / f).read_text(), re.M) is not None
        else:
            raise CheckError(f"{item[0]}: evidence '{ev}' is not path:, make: or test:")
        if not ok:
            miss.append(ev)
    return miss


def sow_errors(unmet, root: Path = ROOT) -> list[str]:
    """Every item not built is listed; no built item is."""
    errs = []
    listed = {k[0] for k in unmet if k[2] == SOW}
    for it in brief.ITEMS:
        miss = evidence_missing(it, root)
        if miss and it[0] not in listed:
            errs.append(f"{it[0]} ({it[1]}: {it[2]}) is not built ({', '.join(miss)} missing) and "
                        f"spec/unmet.csv does not list it")
        elif not miss and it[0] in listed:
            errs.append(f"{it[0]} is built ({', '.join(it[3])}): delete its row from spec/unmet.csv")
    return errs


def kind(u) -> str:
    """What a row of the list is: an item not built, a key not measured, or a figure not met."""
    if u.get("source") == SOW:
        return "not built"
    if u.get("value") == NOT_MEASURED:
        return "not measured"
    return "not met"


def unmet_text(path: Path = UNMET_CSV) -> str:
    """The list as CI prints it: every row, then the count by kind."""
    if not Path(path).is_file():
        return f"{path}: MISSING\n"
    lines = [l for l in Path(path).read_text().splitlines() if l.strip() and not l.startswith("#")]
    body = list(csv.reader(lines))
    n = max(0, len(body) - 1)
    out = [f"spec/unmet.csv: {n} row(s) (a release is refused while any stands)"]
    count = {}
    for u in body[1:]:
        d = dict(zip(UNMET_COLS, u))
        k = kind(d)
        count[k] = count.get(k, 0) + 1
        out.append(f"  {k.upper():<12} {d.get('id', '?'):<16} {d.get('corner', '?'):>3} "
                   f"{d.get('source', '?'):<9} {d.get('form', '?'):<8} {d.get('value', '?'):>12}  "
                   f"limit {d.get('limit', '?')} (brief {d.get('brief', '?')}): {d.get('why', '')}")
    by = ", ".join(f"{count.get(k, 0)} {k}" for k in ("not met", "not measured", "not built"))
    return "\n".join(out) + f"\nunmet rows: {n} ({by})\n"


def unmet_only(path: Path = UNMET_CSV, spec_path: Path = SPEC_CSV) -> int:
    """`make unmet`: print the list; exit 1 when it is missing or is not a valid list (a list
    that cannot be read is never printed as an empty one)."""
    print(unmet_text(path), end="")
    try:
        _, table = S.read(Path(spec_path))
    except S.SpecError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 1
    if not Path(path).is_file():
        print(f"ERROR: {path} does not exist (an empty list is a header line)", file=sys.stderr)
        return 1
    _, errs = read_unmet(Path(path), table)
    for e in errs:
        print(f"ERROR: {e}", file=sys.stderr)
    return 1 if errs else 0


def made_by() -> str:
    """This commit and the UTC date, for the report's line naming the run."""
    import subprocess
    import time
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip() or "unknown commit"
    except FileNotFoundError:
        head = "unknown commit (no git)"
    return f"the gates at commit {head}, checked {time.strftime('%Y-%m-%d %H:%M', time.gmtime())} UTC"


# ---------------------------------------------------------------- evaluation
def _value(raw):
    """(number or None, note, hard): hard notes are never excused by the list."""
    if raw is None:
        return None, "no measurement", True
    s = str(raw).strip()
    if s == "":
        return None, "no measurement (empty value)", True
    if s.startswith("FAILED"):
        return None, s, False          # the bench failed the measurement by name
    try:
        v = float(s)
    except ValueError:
        return None, f"unparsable value {s!r}", True
    if not math.isfinite(v):
        return None, f"non-finite value {s!r}", True
    return v, "", False


def gate_items(gates, level, table, corner_sel):
    """(gate, row, corner, key) for every figure the gates measure at `level` (one place: the
    checker's lines and the coverage of the list both come from here)."""
    for g in gates:
        form = g.form[level]
        corners = corner_sel if g.corners == "ci" else C.names(g.corners)
        for r in g.rows(table):
            for c in S.row_corners(r, corners):
                yield g, r, c, (r["id"], c, g.source, form)


def gate_keys(table, gates=GATES, level="ci") -> set:
    """The keys (id, corner, source, form) the gates measure at `level`, at its corners."""
    return {k for *_, k in gate_items(gates, level, table, C.names(LEVEL_CORNERS[level]))}


def evaluate(gates, level, table, results, unmet, corner_sel):
    """One line per (row, corner, source, form) of every gate."""
    lines = []
    for g, r, c, key in gate_items(gates, level, table, corner_sel):
        form = key[3]
        raw = results.get(key)
        v, note, hard = _value(raw)
        if raw is None:
            other = sorted({k[3] for k in results if k[:3] == key[:3]})
            if other:
                note += f" of form {form} (found form {', '.join(other)}: another level's run?)"
        margin, ok = None, False
        if v is not None:
            ms = ([v - r["min"]] if r["min"] is not None else []) + \
                 ([r["max"] - v] if r["max"] is not None else [])
            margin = min(ms)
            ok = margin >= 0
        listed = key in unmet
        if ok:
            verdict = "FAIL" if listed else "PASS"
            if listed:
                note = "listed in spec/unmet.csv but passes: delete its row from the list"
        elif listed and not hard:
            verdict = "UNMET"
        else:
            verdict = "FAIL"
            if listed:
                note += " (listed, but a missing or broken measurement is never excused)"
        lines.append(dict(id=r["id"], corner=c, source=g.source, form=form, value=v,
                          unit=r["unit"], min=r["min"], max=r["max"],
                          brief_min=r["brief_min"], brief_max=r["brief_max"],
                          margin=margin, verdict=verdict, note=note, gate=g.target,
                          raw=raw))
    return lines


def unlisted_line(l) -> str:
    """The spec/unmet.csv line a FAIL would need (value, limit and brief filled in)."""
    buf = io.StringIO()
    val = f"{l['value']:.4g}" if l["value"] is not None else (l["raw"] or "")[:80]
    csv.writer(buf, lineterminator="").writerow(
        [l["id"], l["corner"], l["source"], l["form"], val, limit_text(l["min"], l["max"]),
         limit_text(l["brief_min"], l["brief_max"]), "<why it fails>", "<what closes it>"])
    return buf.getvalue()


def coverage(table, gates_all, unmet, levels=LEVELS):
    """Errors of the list against what the gates measure, per corner and form:
    - every (row, corner, source) the table names (each measured source of a row, at each of
      the row's own corners of spec/corners.csv) is measured by some gate at some level, or
      listed as not measured (form '-');
    - every (row, corner, source, form) of NAMED_FORMS is measured or listed under that form;
    - a listed row is a key some gate measures at some level, or a not-measured row of the two
      kinds above (value 'not measured'), and never a not-measured row for a key a gate measures."""
    measured = set().union(*(gate_keys(table, gates_all, lv) for lv in levels))
    meas3 = {k[:3] for k in measured}
    errs = []
    full = C.names("full")
    for r in table:
        for src in r["sources"].split():
            if src not in SOURCES:
                continue
            for c in S.row_corners(r, full):
                if (r["id"], c, src) not in meas3 and (r["id"], c, src, "-") not in unmet:
                    errs.append(f"{r['id']} {c} {src}: no gate measures it at any level and "
                                f"spec/unmet.csv does not list it as not measured (form -)")
                nf = NAMED_FORMS.get((r["id"], src))
                if nf and (r["id"], c, src, nf) not in measured and (r["id"], c, src, nf) not in unmet:
                    errs.append(f"{r['id']} {c} {src} form {nf}: the form the row names is measured by "
                                f"no gate and spec/unmet.csv does not list it")
    for k, u in unmet.items():
        if k[2] == SOW:
            continue
        where = f"spec/unmet.csv {','.join(k)}"
        if k in measured:
            if u["value"] == NOT_MEASURED:
                errs.append(f"{where}: a gate measures it: write its measured value, not "
                            f"'{NOT_MEASURED}'")
            continue
        if k[3] == "-":
            if k[:3] in meas3:
                forms = sorted(f for (i, c, s_, f) in measured if (i, c, s_) == k[:3])
                errs.append(f"{where}: a gate measures it (form {', '.join(forms)}): list it under "
                            f"that form")
                continue
        elif NAMED_FORMS.get((k[0], k[2])) != k[3]:
            errs.append(f"{where}: no gate measures this key at any level (form {k[3]} at corner "
                        f"{k[1]}): a stale row, or a key to list as not measured (form -)")
            continue
        if u["value"] != NOT_MEASURED:
            errs.append(f"{where}: a key no gate measures must have the value '{NOT_MEASURED}', "
                        f"not '{u['value']}'")
    return errs


def render(lines, errs, status, level, unmet, measured_keys, title, made="-"):
    def lim(a, b):
        return f"[{_fmt(a) or '-'}, {_fmt(b) or '-'}]"
    hdr = "| id | corner | source | form | value | unit | limit [min,max] | brief [min,max] | margin | verdict |"
    cs = C.load()
    cond = "; ".join(f"{c.name} {c.mos}/{c.res}, {c.temp_c:g} C, {c.vdd:g} V" for c in cs.values()
                     if c.name in {l["corner"] for l in lines})
    out = [f"# {title}", "", f"Table status: {status}", "",
           f"Generated by `python -m ringvco.check --level {level}` from the results of that run "
           "only; limits from spec/spec.csv, the brief's figure beside each.", "",
           f"Results made by: {made}.", "",
           f"Corners (spec/corners.csv): {cond}. Forms (ringvco/check.py GATES): `short`/`ci` bench "
           "forms, `runsN` = Monte Carlo seeds 1..N (kit mismatch sections), `gds` = drawn layout, "
           "`sim` = register simulation. Start-up benches use mismatch seed 1.", "",
           hdr, "|" + "---|" * 10]
    for l in lines:
        val = f"{l['value']:.4g}" if l["value"] is not None else f"({l['note']})"
        mar = f"{l['margin']:+.3g}" if l["margin"] is not None else ""
        ver = {"UNMET": "UNMET (listed)"}.get(l["verdict"], l["verdict"])
        if l["verdict"] == "FAIL" and l["value"] is not None and l["note"]:
            ver += f" ({l['note']})"
        out.append(f"| {l['id']} | {l['corner']} | {l['source']} | {l['form']} | {val} | {l['unit']} | "
                   f"{lim(l['min'], l['max'])} | {lim(l['brief_min'], l['brief_max'])} | {mar} | {ver} |")
    npass = sum(l["verdict"] == "PASS" for l in lines)
    nunmet = sum(l["verdict"] == "UNMET" for l in lines)
    nfail = sum(l["verdict"] == "FAIL" for l in lines) + len(errs)
    out += [""] + [f"- TABLE ERROR: {e}" for e in errs]
    out += ["", f"**{npass} passed, {nfail} failed, {nunmet} unmet (listed)**", "",
            "## The unmet list (spec/unmet.csv)", "",
            "| id | corner | source | form | listed value | limit | brief | in this run | why | closes with |",
            "|" + "---|" * 10]
    for k, u in unmet.items():
        run = ("measured" if k in measured_keys else NOT_BUILT if k[2] == SOW
               else NOT_MEASURED + " at this level")
        out.append(f"| {u['id']} | {u['corner']} | {u['source']} | {u['form']} | {u['value']} | "
                   f"{u['limit']} | {u['brief']} | {run} | {u['why']} | {u['closes_with']} |")
    kinds = {}
    for u in unmet.values():
        kinds[kind(u)] = kinds.get(kind(u), 0) + 1
    out += ["", f"{len(unmet)} row(s) in the list: " +
            ", ".join(f"{kinds.get(k, 0)} {k}" for k in ("not met", "not measured", "not built")) + ".", ""]
    return "\n".join(out), npass, nfail, nunmet


def adhoc_gate(a, results) -> Gate:
    """A gate described on the command line (one block's bench, a planted-fault test)."""
    if len(a.source) != 1:
        raise CheckError("--source once without --level")
    src = a.source[0]
    form = a.form
    if form is None:
        forms = sorted({k[3] for k in results if k[2] == src})
        if len(forms) != 1:
            raise CheckError(f"the results hold forms {forms} for source {src}: name one with --form")
        form = forms[0]
    named = {"bench": brief.BENCH_ROWS}
    ids = tuple(named[a.ids]) if a.ids in named else tuple(i for i in a.ids.split(",") if i)
    blocks = tuple(b for b in a.blocks.split(",") if b)
    return Gate("adhoc", "", src, {"adhoc": form}, ids=ids, blocks=blocks, corners="ci")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--level", choices=LEVELS, help="every gate (or --gate ones) at this level")
    ap.add_argument("--gate", action="append", default=[], choices=list(GATE_BY_TARGET),
                    help="only this gate (with --level)")
    ap.add_argument("--source", action="append", default=[], help="ad hoc: the source to check")
    ap.add_argument("--form", default=None, help="ad hoc: the form (default: the only one in the results)")
    ap.add_argument("--corners", default=None,
                    help="ad hoc: ci | full | comma list (default ci); with --level the level's "
                         "corners (LEVEL_CORNERS)")
    ap.add_argument("--made-by", default=None,
                    help="the run that made the results, written into the report (default: "
                         "this commit and the date)")
    ap.add_argument("--blocks", default="", help="ad hoc: comma list of blocks (default: all)")
    ap.add_argument("--ids", default="", help="ad hoc: comma list of row ids or 'bench'")
    ap.add_argument("--results", nargs="*", default=None,
                    help="results CSVs (default: each gate's build/results file)")
    ap.add_argument("--spec", default=str(SPEC_CSV))
    ap.add_argument("--unmet", default=str(UNMET_CSV), help="the unmet list, or 'none'")
    ap.add_argument("--unmet-only", action="store_true", help="print the unmet list and its count")
    ap.add_argument("--report", default=None, help="markdown report (default build/reports/spec_check_<level>.md)")
    a = ap.parse_args(argv)
    if a.unmet_only:
        return unmet_only(Path(a.unmet), Path(a.spec))
    if "model" in a.source:
        print("ERROR: the model's predictions are compared with simulation "
              "(tests/test_model_vs_ngspice.py), not held against the table", file=sys.stderr)
        return 2
    bad_src = [s for s in a.source if s not in SOURCES]
    if bad_src:
        print(f"ERROR: unknown source(s) {bad_src}; measured sources: {SOURCES}", file=sys.stderr)
        return 2
    try:
        status, table = S.read(Path(a.spec))
    except S.SpecError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    errs = integrity(table, status)
    unmet, uerrs = read_unmet(None if a.unmet == "none" else Path(a.unmet), table)
    errs += uerrs
    try:
        if a.level:
            if a.source:
                raise CheckError("--source is for an ad hoc check, not with --level")
            if a.corners is not None:
                raise CheckError("--corners is for an ad hoc check; a level runs at its own corners "
                                 "(LEVEL_CORNERS)")
            gates = [GATE_BY_TARGET[t] for t in a.gate] if a.gate else list(GATES)
            level = a.level
            corner_sel = C.names(LEVEL_CORNERS[level])
            files = a.results if a.results is not None else [RESULTS / g.results for g in gates]
            results = R.read(files)
            if not a.gate:
                errs += coverage(table, GATES, unmet) + sow_errors(unmet)
            title = f"Spec check, level {level} ({'all gates' if not a.gate else ', '.join(a.gate)})"
        else:
            if a.results is None:
                raise CheckError("ad hoc check: name the --results files")
            results = R.read(a.results)
            corner_sel = C.names(a.corners or "ci")
            g = adhoc_gate(a, results)
            gates, level = [g], "adhoc"
            if not g.rows(table):
                raise CheckError("no spec row selected: nothing was checked")
            bad_ids = set(g.ids) - {r["id"] for r in table}
            if bad_ids:
                raise CheckError(f"--ids names unknown rows {sorted(bad_ids)}")
            title = f"Spec check ({g.source}, form {g.form['adhoc']})"
    except (R.ResultsError, CheckError) as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    lines = evaluate(gates, level, table, results, unmet, corner_sel)
    measured = {(l["id"], l["corner"], l["source"], l["form"]) for l in lines}
    md, npass, nfail, nunmet = render(lines, errs, status, level,
                                      {k: u for k, u in unmet.items()
                                       if level != "adhoc" or k in measured},
                                      measured, title, a.made_by or made_by())
    w = max(len(l["id"]) for l in lines) if lines else 10
    for l in lines:
        val = f"{l['value']:.4g}" if l["value"] is not None else l["note"]
        mar = f"{l['margin']:+.3g}" if l["margin"] is not None else ""
        tag = {"UNMET": "UNMET (listed)"}.get(l["verdict"], l["verdict"])
        extra = f"  <- {l['note']}" if l["verdict"] == "FAIL" and l["value"] is not None and l["note"] else ""
        print(f"{tag:<15} {l['id']:<{w}} {l['corner']:>3} {l['source']:<9} {l['form']:<7} {val:>12} "
              f"{l['unit']:<8} limit [{_fmt(l['min'])},{_fmt(l['max'])}] brief "
              f"[{_fmt(l['brief_min'])},{_fmt(l['brief_max'])}] margin {mar}{extra}")
    for e in errs:
        print(f"FAIL TABLE {e}")
    unl = [l for l in lines if l["verdict"] == "FAIL"
           and (l["id"], l["corner"], l["source"], l["form"]) not in unmet
           and (l["value"] is not None or str(l["raw"] or "").startswith("FAILED"))]
    if unl:
        print("Not in spec/unmet.csv (a failing figure stands there, with why and what closes it):")
        for l in unl:
            print(f"  {unlisted_line(l)}")
    print(f"{npass} passed, {nfail} failed, {nunmet} unmet (listed)")
    rep = Path(a.report) if a.report else BUILD / "reports" / f"spec_check_{level}.md"
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text(md)
    return 1 if nfail else 0


if __name__ == "__main__":
    sys.exit(main())
