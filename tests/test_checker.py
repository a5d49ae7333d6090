"""The spec checker and the unmet list: every verdict kind on planted results made from the real
table, just past and just inside each kind of limit, and the real list held against the real
table, the gates, the Makefile and the committed report of `make check`."""
import csv
import io
import re
import shutil

import pytest

from ringvco import check, spec
from ringvco.paths import ROOT, SPEC_CSV

SRC, FORM = "schematic", "short"


@pytest.fixture()
def real(tmp_path):
    """The real table, an empty unmet list and an all-pass result set (each row at its own
    limit, every corner and source), so the baseline is known to pass."""
    s, r, u = tmp_path / "spec.csv", tmp_path / "res.csv", tmp_path / "unmet.csv"
    shutil.copy(SPEC_CSV, s)
    u.write_text(",".join(check.UNMET_COLS) + "\n")
    _, rows = spec.read(s)
    with open(r, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["id", "corner", "source", "form", "value"])
        for row in rows:
            v = row["min"] if row["min"] is not None else row["max"]
            for c in ("tt", "ss", "ff", "sf", "fs", "-"):
                w.writerow([row["id"], c, SRC, FORM, f"{v:g}"])
    return s, r, u, tmp_path


def _check(real, *extra, ids="CORE_IDD,CORE_OVERLAP,DIV_RATIO,CORE_PN,CORE_BAND"):
    s, r, u, tmp = real
    return check.main(["--source", SRC, "--corners", "ci", "--ids", ids, "--spec", str(s),
                       "--results", str(r), "--unmet", str(u), "--report", str(tmp / "rep.md"), *extra])


def _set(r, rid, corner, value):
    rows = list(csv.reader(open(r)))
    hit = 0
    for row in rows:
        if row[0] == rid and row[1] == corner:
            row[4] = value
            hit += 1
    assert hit == 1
    csv.writer(open(r, "w", newline="")).writerows(rows)


def _list(u, rid, corner, value, lo=None, hi=None, blo=None, bhi=None, form=FORM, src=SRC):
    with open(u, "a", newline="") as fh:
        csv.writer(fh).writerow([rid, corner, src, form, value, check.limit_text(lo, hi),
                                 check.limit_text(blo, bhi), "planted", "nothing"])


def test_baseline_at_the_limits_passes(real):
    assert _check(real) == 0


@pytest.mark.parametrize("rid,value,ok", [
    ("CORE_IDD", "1.501", False), ("CORE_IDD", "1.499", True),        # max row, one step past/inside
    ("CORE_OVERLAP", "29.99", False), ("CORE_OVERLAP", "30.01", True),  # min row
    ("DIV_RATIO", "4.001", False), ("DIV_RATIO", "3.999", False),      # two-sided row (4..4)
    ("DIV_RATIO", "4", True),
    ("CORE_PN", "-84.99", False), ("CORE_PN", "-85.01", True),          # max row, negative limit
    ("CORE_BAND", "0", False), ("CORE_BAND", "1", True)])              # count row
def test_just_past_and_inside_each_kind_of_limit(real, capsys, rid, value, ok):
    _set(real[1], rid, "ss", value)
    assert _check(real) == (0 if ok else 1)
    if not ok:
        assert re.search(rf"^FAIL\s+{rid}\s+ss", capsys.readouterr().out, re.M)


@pytest.mark.parametrize("bad,why", [("nan", "non-finite"), ("inf", "non-finite"), ("-inf", "non-finite"),
                                     ("", "no measurement"), ("oscillation failed", "unparsable"),
                                     ("FAILED: no trim code holds 2440 MHz", "FAILED: no trim code")])
def test_bad_values_fail_by_name(real, capsys, bad, why):
    _set(real[1], "CORE_IDD", "tt", bad)
    assert _check(real) == 1
    assert why in capsys.readouterr().out


def test_missing_measurement_fails(real, capsys):
    s, r, u, tmp = real
    rows = [x for x in csv.reader(open(r)) if not (x[0] == "CORE_PN" and x[1] == "ff")]
    csv.writer(open(r, "w", newline="")).writerows(rows)
    assert _check(real) == 1
    assert "no measurement" in capsys.readouterr().out


def test_duplicated_result_is_an_error(real, capsys):
    s, r, u, tmp = real
    with open(r, "a", newline="") as fh:
        csv.writer(fh).writerow(["CORE_IDD", "tt", SRC, FORM, "1.0"])
    assert _check(real) == 2
    assert "duplicated result" in capsys.readouterr().err


def test_wrong_form_is_not_a_measurement(real, capsys):
    assert _check(real, "--form", "full") == 1
    assert "no measurement of form full (found form short" in capsys.readouterr().out


def test_model_is_not_held_against_the_table(real, capsys):
    s, r, u, tmp = real
    assert check.main(["--source", "model", "--results", str(r), "--spec", str(s)]) == 2
    assert "compared with simulation" in capsys.readouterr().err


# ---------------------------------------------------------------- the unmet list
def test_listed_failure_is_unmet_and_does_not_fail(real, capsys):
    s, r, u, tmp = real
    _set(r, "CORE_IDD", "ss", "1.7")
    _list(u, "CORE_IDD", "ss", "1.7", hi=1.5, bhi=1.5)
    assert _check(real) == 0
    assert re.search(r"^UNMET \(listed\)\s+CORE_IDD\s+ss", capsys.readouterr().out, re.M)


def test_listed_named_failure_is_unmet(real):
    s, r, u, tmp = real
    _set(r, "CORE_IDD", "tt", "FAILED: no trim code holds 2440 MHz")
    _list(u, "CORE_IDD", "tt", "no code at 2440 MHz", hi=1.5, bhi=1.5)
    assert _check(real) == 0


def test_deleted_row_of_the_list_fails(real, capsys):
    s, r, u, tmp = real
    _set(r, "CORE_IDD", "ss", "1.7")
    _list(u, "CORE_IDD", "ss", "1.7", hi=1.5, bhi=1.5)
    assert _check(real) == 0
    u.write_text(u.read_text().splitlines()[0] + "\n")          # the row deleted
    assert _check(real) == 1
    out = capsys.readouterr().out
    assert re.search(r"^FAIL\s+CORE_IDD\s+ss", out, re.M) and "Not in spec/unmet.csv" in out


def test_listed_row_that_passes_fails(real, capsys):
    s, r, u, tmp = real
    _list(u, "CORE_IDD", "ss", "1.7", hi=1.5, bhi=1.5)          # but the result is 1.5: passes
    assert _check(real) == 1
    assert "passes: delete its row from the list" in capsys.readouterr().out


def test_listed_broken_measurement_still_fails(real):
    s, r, u, tmp = real
    _set(r, "CORE_IDD", "ss", "nan")
    _list(u, "CORE_IDD", "ss", "1.7", hi=1.5, bhi=1.5)
    assert _check(real) == 1


@pytest.mark.parametrize("row,msg", [
    (["NOKIT_ROW", "ss", SRC, FORM, "1", "max 1.5", "max 1.5", "x", "y"], "no such row"),
    (["CORE_IDD", "ss", SRC, FORM, "1.7", "max 1.6", "max 1.5", "x", "y"], "limit 'max 1.6' differs"),
    (["CORE_IDD", "ss", SRC, FORM, "1.7", "max 1.5", "max 2", "x", "y"], "brief figure 'max 2' differs"),
    (["CORE_IDD", "xx", SRC, FORM, "1.7", "max 1.5", "max 1.5", "x", "y"], "not a corner of the row"),
    (["CORE_IDD", "ss", "mc", FORM, "1.7", "max 1.5", "max 1.5", "x", "y"], "not a measured source"),
    (["CORE_IDD", "ss", SRC, FORM, "1.7", "max 1.5", "max 1.5", "", "y"], "why and closes_with"),
])
def test_a_wrong_list_row_is_an_error(real, capsys, row, msg):
    s, r, u, tmp = real
    with open(u, "a", newline="") as fh:
        csv.writer(fh).writerow(row)
    assert _check(real) == 1
    assert msg in capsys.readouterr().out


def test_twice_listed_is_an_error(real, capsys):
    s, r, u, tmp = real
    _set(r, "CORE_IDD", "ss", "1.7")
    _list(u, "CORE_IDD", "ss", "1.7", hi=1.5, bhi=1.5)
    _list(u, "CORE_IDD", "ss", "1.7", hi=1.5, bhi=1.5)
    assert _check(real) == 1
    assert "listed twice" in capsys.readouterr().out


# ---------------------------------------------------------------- the table itself
def test_dropped_spec_row_fails(real, capsys):
    s = real[0]
    s.write_text("\n".join(l for l in s.read_text().splitlines() if not l.startswith("CORE_AREA,")) + "\n")
    assert _check(real) == 1
    assert "CORE_AREA: row dropped" in capsys.readouterr().out


def test_changed_brief_figure_fails(real, capsys):
    s = real[0]
    s.write_text(s.read_text().replace("dBc/Hz,,-85,,-85", "dBc/Hz,,-80,,-85"))
    assert _check(real) == 1
    assert "brief figure changed" in capsys.readouterr().out


def test_moved_frozen_limit_fails(real, capsys):
    """Planted: a confirmed (frozen) limit relaxed in the table must fail the table check."""
    s = real[0]
    lines = s.read_text().splitlines()
    for i, l in enumerate(lines):
        if l.startswith("CORE_PUSH,"):
            f = next(csv.reader([l]))
            f[8] = "1.6"   # max 1.5 -> 1.6
            buf = io.StringIO()
            csv.writer(buf, lineterminator="").writerow(f)
            lines[i] = buf.getvalue()
    s.write_text("\n".join(lines) + "\n")
    assert _check(real) == 1
    assert "CORE_PUSH: limit" in capsys.readouterr().out


def test_every_brief_row_in_real_table():
    _, rows = spec.read(SPEC_CSV)
    assert check.integrity(rows) == []


def _limits_moved(s, rid, col, value):
    lines = s.read_text().splitlines()
    hit = 0
    for i, l in enumerate(lines):
        if l.startswith(rid + ","):
            f = next(csv.reader([l]))
            f[col] = value
            buf = io.StringIO()
            csv.writer(buf, lineterminator="").writerow(f)
            lines[i] = buf.getvalue()
            hit += 1
    assert hit == 1, rid
    s.write_text("\n".join(lines) + "\n")


def _limit_cases():
    """Every limit of every row of the real table, one step each way (a thousandth of the
    value, at least 0.001), and for each row its empty side given a limit."""
    _, rows = spec.read(SPEC_CSV)
    out = []
    for r in rows:
        for col, name in ((7, "min"), (8, "max")):
            v = r[name]
            if v is None:
                out.append((r["id"], col, "1", f"{name} added"))
                continue
            step = max(abs(v) * 1e-3, 1e-3)
            out += [(r["id"], col, f"{v + step:g}", f"{name} +1 step"),
                    (r["id"], col, f"{v - step:g}", f"{name} -1 step")]
    return out


@pytest.mark.parametrize("rid,col,value,what", _limit_cases())
def test_every_limit_moved_one_step_fails(real, capsys, rid, col, value, what):
    """Planted: a copy of the table with one limit moved one step (either way), or a limit added
    where the row has none: the table check fails, naming the row (RING_IDD's max moved from
    1.3 to 1.9 used to pass)."""
    _limits_moved(real[0], rid, col, value)
    _, rows = spec.read(real[0])
    errs = check.integrity(rows)
    assert any(e.startswith(f"{rid}: limit") for e in errs), (what, errs)
    assert _check(real) == 1


def test_removed_limit_fails(real):
    _limits_moved(real[0], "RING_IDD", 8, "")
    _, rows = spec.read(real[0])
    assert any(e.startswith("RING_IDD: limit") for e in check.integrity(rows))


def test_a_row_with_no_recorded_origin_fails(real):
    s = real[0]
    l = next(x for x in s.read_text().splitlines() if x.startswith("CORE_IDD,"))
    s.write_text(s.read_text() + l.replace("CORE_IDD,", "NOKIT_IDD,", 1) + "\n")
    _, rows = spec.read(s)
    assert any("NOKIT_IDD: a row of" in e for e in check.integrity(rows))


# ---------------------------------------------------------------- the real list, gates and Makefile
def test_real_unmet_list_is_valid_and_complete():
    _, rows = spec.read(SPEC_CSV)
    unmet, errs = check.read_unmet(check.UNMET_CSV, rows)
    assert errs == []
    assert check.coverage(rows, check.GATES, unmet) == []
    assert check.sow_errors(unmet) == []


def test_makefile_measures_every_gate():
    mk = (ROOT / "Makefile").read_text()
    measure = re.search(r"^MEASURE := (.*)$", mk, re.M).group(1).split()
    assert sorted(measure) == sorted(g.target for g in check.GATES)
    for g in check.GATES:
        assert re.search(rf"^{re.escape(g.target)}:", mk, re.M), g.target


def test_makefile_runs_the_benches_at_the_levels_corners():
    """Every bench recipe of a gate passes `--corners ci`, the corner set LEVEL_CORNERS gives both
    levels (so the not-measured rows of the list are the table's other corners)."""
    mk = (ROOT / "Makefile").read_text()
    assert set(check.LEVEL_CORNERS.values()) == {"ci"}
    for g in check.GATES:
        # the gate's line, the rule of its stamp, then the recipe
        body = re.search(rf"^{re.escape(g.target)}:.*\n(?:\S.*\n)?((?:\t.*\n)+)", mk, re.M).group(1)
        for c in re.findall(r"--corners (\S+)", body):
            assert c == "ci", (g.target, c)


def test_verified_cell_lists_cannot_be_set_from_outside():
    mk = (ROOT / "Makefile").read_text()
    for var in ("LAYOUT_CELLS", "GUARD_CELLS", "MEASURE", "VERIFY"):
        assert re.search(rf"^{var} := ", mk, re.M), var
        assert not re.search(rf"^{var}\s*\?=", mk, re.M), var


def _report_keys(path):
    """(id, corner, source, form) -> verdict from a report written by the checker; a report
    without its closing count line is not a report (it raises)."""
    out = {}
    txt = path.read_text()
    if not re.search(r"^\*\*\d+ passed, \d+ failed, \d+ unmet \(listed\)\*\*$", txt, re.M):
        raise ValueError(f"{path}: no verdict line")
    results_table = txt.split("## The unmet list")[0]     # not the list appended to it
    for line in results_table.splitlines():
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(c) == 10 and c[0] not in ("id", "") and not c[0].startswith("---"):
            out[(c[0], c[1], c[2], c[3])] = c[9]
    return out


def test_committed_report_is_a_whole_check_level_run_and_the_list_holds_its_failures():
    """reports/spec_check.md is `make check` (LEVEL=check) from one run: every failure in it is
    listed as UNMET, no plain FAIL, and every listed row of a check-level form is UNMET there
    (so deleting a row of the list, or leaving a row that now passes, fails here too)."""
    rep = ROOT / "reports" / "spec_check.md"
    txt = rep.read_text()
    assert "--level check" in txt
    verdicts = _report_keys(rep)
    assert verdicts, "no result rows in the committed report"
    assert not [k for k, v in verdicts.items() if v.startswith("FAIL")], verdicts
    assert "TABLE ERROR" not in txt
    _, rows = spec.read(SPEC_CSV)
    unmet, _ = check.read_unmet(check.UNMET_CSV, rows)
    check_keys = check.gate_keys(rows, check.GATES, "check")
    listed = {k for k in unmet if k in check_keys}
    unmet_in_report = {k for k, v in verdicts.items() if v.startswith("UNMET")}
    assert listed == unmet_in_report, (sorted(listed - unmet_in_report), sorted(unmet_in_report - listed))


def test_committed_report_holds_exactly_the_keys_the_gates_measure_at_check_level():
    """The committed report's rows are the keys the gates of this commit measure at LEVEL=check:
    a row added to the table, a gate or a corner added, and the report not regenerated, fails."""
    _, rows = spec.read(SPEC_CSV)
    verdicts = _report_keys(ROOT / "reports" / "spec_check.md")
    want = check.gate_keys(rows, check.GATES, "check")
    assert set(verdicts) == want, (sorted(want - set(verdicts))[:10], sorted(set(verdicts) - want)[:10])


def test_report_parser_refuses_a_report_without_its_verdict_line(tmp_path):
    txt = (ROOT / "reports" / "spec_check.md").read_text()
    bad = tmp_path / "rep.md"
    bad.write_text(re.sub(r"^\*\*\d+ passed.*$", "", txt, flags=re.M))
    with pytest.raises(ValueError, match="no verdict line"):
        _report_keys(bad)
    bad.write_text("")
    with pytest.raises(ValueError):
        _report_keys(bad)


def _this_runs_results():
    """The results this `make test` run's gates wrote (build/results); missing: the check
    cannot run, and that is a failure."""
    files = sorted((ROOT / "build" / "results").glob("*.csv"))
    want = {g.results for g in check.GATES}
    have = {f.name for f in files}
    assert want <= have, f"gate results missing in build/results: {sorted(want - have)} (run make test)"
    return check.R.read([ROOT / "build" / "results" / g.results for g in check.GATES])


def _report_disagreements(report, res):
    """Keys of a check-level report whose form CI measures too, re-judged from this run's
    results `res`: [(key, in the report, from this run)] where the verdict differs or the value
    differs by more than 1 %."""
    _, rows = spec.read(SPEC_CSV)
    unmet, _ = check.read_unmet(check.UNMET_CSV, rows)
    rep = _report_keys(report)
    values = {}
    for line in report.read_text().split("## The unmet list")[0].splitlines():
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(c) == 10 and (c[0], c[1], c[2], c[3]) in rep:
            values[(c[0], c[1], c[2], c[3])] = c[4]
    same = [g for g in check.GATES if g.form["ci"] == g.form["check"]]
    lines = check.evaluate(same, "ci", rows, res, unmet, check.C.names(check.LEVEL_CORNERS["ci"]))
    assert lines
    bad = []
    for l in lines:
        k = (l["id"], l["corner"], l["source"], l["form"])
        want = {"UNMET": "UNMET (listed)"}.get(l["verdict"], l["verdict"])
        if k not in rep or not rep[k].startswith(want):
            bad.append((k, rep.get(k), want))
        elif l["value"] is not None:
            try:
                v = float(values[k])
            except ValueError:
                bad.append((k, values[k], l["value"]))
                continue
            if abs(v - l["value"]) > 0.01 * abs(l["value"]) + 1e-9:
                bad.append((k, v, l["value"]))
    return bad


def test_committed_report_verdicts_agree_with_this_commits_gates():
    """Every key of the committed check-level report whose form CI measures as well (the gates
    with one form at both levels: area, buffer, divider, register, ring and ring Monte Carlo) is
    re-judged from this run's results: the same verdict and the same value within 1 %.  The keys
    of the other forms (core benches, core Monte Carlo, phase noise, mux) are held by the list
    test above (UNMET exactly where listed); their values are not re-run here."""
    bad = _report_disagreements(ROOT / "reports" / "spec_check.md", _this_runs_results())
    assert not bad, bad


def test_one_stale_report_row_among_the_rest_is_caught(tmp_path):
    """Planted: a copy of the committed report with one row's value moved 2 % (first, middle and
    last of the keys CI re-judges) or one verdict turned: exactly that key disagrees."""
    res = _this_runs_results()
    good = (ROOT / "reports" / "spec_check.md").read_text()
    _, rows = spec.read(SPEC_CSV)
    same = check.gate_keys(rows, [g for g in check.GATES if g.form["ci"] == g.form["check"]], "check")
    keyed = [i for i, l in enumerate(good.split("## The unmet list")[0].splitlines())
             if (c := [x.strip() for x in l.strip().strip("|").split("|")]) and len(c) == 10
             and tuple(c[:4]) in same and re.fullmatch(r"-?[\d.]+(e[-+]?\d+)?", c[4])]
    assert len(keyed) >= 3
    for i in (keyed[0], keyed[len(keyed) // 2], keyed[-1]):
        for what in ("value", "verdict"):
            lines = good.splitlines()
            c = [x.strip() for x in lines[i].strip().strip("|").split("|")]
            if what == "value":
                c[4] = f"{float(c[4]) * 1.02 + (0.02 if float(c[4]) == 0 else 0):.6g}"
            else:
                c[9] = "FAIL" if c[9].startswith("PASS") else "PASS"
            lines[i] = "| " + " | ".join(c) + " |"
            rep = tmp_path / f"rep_{i}_{what}.md"
            rep.write_text("\n".join(lines) + "\n")
            bad = _report_disagreements(rep, res)
            assert len(bad) == 1 and bad[0][0] == tuple(c[:4]), (what, c[:4], bad)


def test_every_not_measured_row_is_what_no_run_measured():
    """Oracle from the data, not from ringvco.check: the (row, corner, source) keys that neither
    this run's results (LEVEL=ci) nor the committed check-level report hold are exactly the
    list's not-measured rows (form '-'); each named form neither holds is listed under it."""
    _, rows = spec.read(SPEC_CSV)
    unmet, _ = check.read_unmet(check.UNMET_CSV, rows)
    seen = set(_this_runs_results()) | set(_report_keys(ROOT / "reports" / "spec_check.md"))
    seen3 = {k[:3] for k in seen}
    corners = list(csv.DictReader(open(ROOT / "spec" / "corners.csv")))
    named = set()
    for r in rows:
        cs = ["-"] if r["corners"] == "-" else (
            [c["name"] for c in corners] if r["corners"] == "all" else r["corners"].split(","))
        for src in r["sources"].split():
            if src != "model":
                named |= {(r["id"], c, src) for c in cs}
    listed_dash = {k[:3] for k in unmet if k[3] == "-" and k[2] != "sow"}
    assert listed_dash == named - seen3, (sorted(listed_dash - (named - seen3))[:5],
                                         sorted((named - seen3) - listed_dash)[:5])
    for (rid, src), form in check.NAMED_FORMS.items():
        for (i, c, s_) in named:
            if (i, s_) == (rid, src) and (i, c, s_, form) not in seen:
                assert (i, c, s_, form) in unmet, (i, c, s_, form)


# ---------------------------------------------------------------- coverage on a hand-made table
def _tiny():
    mk = lambda rid, corners, sources: dict(id=rid, block="b", sources=sources, corners=corners,
                                            min=0.0, max=None, brief_min=None, brief_max=None,
                                            unit="x")
    table = [mk("A", "all", "model schematic pex"), mk("B", "tt,ss", "mc"), mk("C", "-", "layout")]
    gates = (check.Gate("g1", "g1.csv", "schematic", {"ci": "ci", "check": "short"}, ids=("A",)),
             check.Gate("g2", "g2.csv", "mc", {"ci": "runs3", "check": "runs5"}, ids=("B",)))
    return table, gates


def _u(*keys, value=check.NOT_MEASURED):
    return {k: dict(zip(check.UNMET_COLS, [*k, value, "-", "-", "x", "y"])) for k in keys}


def test_coverage_oracle_on_a_hand_made_table(monkeypatch):
    """Worked by hand: A (all corners; schematic by g1 at tt/ss/ff, pex by no gate), B (tt, ss;
    mc by g2), C (corner-independent; layout by no gate).  Uncovered: A at sf and fs on the
    schematic, A at all five corners extracted, C: 8 keys."""
    monkeypatch.setattr(check, "NAMED_FORMS", {})
    table, gates = _tiny()
    want = {("A", "sf", "schematic"), ("A", "fs", "schematic"), ("C", "-", "layout")} | \
           {("A", c, "pex") for c in ("tt", "ss", "ff", "sf", "fs")}
    errs = check.coverage(table, gates, {})
    got = {tuple(e.split(":")[0].split()) for e in errs}
    assert got == want and len(errs) == 8, errs
    full = _u(*[(*k, "-") for k in want])
    assert check.coverage(table, gates, full) == []
    # each of the 8 rows deleted in turn: that key, and only it, is an error again
    for k in full:
        rest = {x: v for x, v in full.items() if x != k}
        e = check.coverage(table, gates, rest)
        assert len(e) == 1 and e[0].startswith(" ".join(k[:3])), (k, e)
    # a not-measured row for a key a gate measures; a gate's form at a corner no gate runs; a
    # not-measured row with a measured value
    for extra, msg in (((("A", "tt", "schematic", "-"),), "a gate measures it (form ci, short)"),
                       ((("A", "sf", "schematic", "short"),), "no gate measures this key at any level"),
                       ((("B", "ss", "mc", "runs7"),), "no gate measures this key at any level")):
        e = check.coverage(table, gates, {**full, **_u(*extra)})
        assert len(e) == 1 and msg in e[0], e
    e = check.coverage(table, gates, {**{k: v for k, v in full.items() if k[0] != "C"},
                                      **_u(("C", "-", "layout", "-"), value="7.1")})
    assert len(e) == 1 and "must have the value 'not measured'" in e[0], e
    # a measured key may be listed (a figure not met), with its measured value
    assert check.coverage(table, gates, {**full, **_u(("B", "tt", "mc", "runs5"), value="1.7")}) == []
    e = check.coverage(table, gates, {**full, **_u(("B", "tt", "mc", "runs5"))})
    assert len(e) == 1 and "write its measured value" in e[0], e


def test_named_forms_on_a_hand_made_table(monkeypatch):
    """A row whose conditions name a form no gate runs: every corner of the row under that form
    is listed, or an error; the same key measured by a gate needs no row."""
    monkeypatch.setattr(check, "NAMED_FORMS", {("A", "schematic"): "full"})
    table, gates = _tiny()
    base = _u(*[("A", c, "pex", "-") for c in ("tt", "ss", "ff", "sf", "fs")],
              ("A", "sf", "schematic", "-"), ("A", "fs", "schematic", "-"), ("C", "-", "layout", "-"))
    errs = check.coverage(table, gates, base)
    assert sorted(e.split(":")[0] for e in errs) == sorted(
        f"A {c} schematic form full" for c in ("tt", "ss", "ff", "sf", "fs")), errs
    named = _u(*[("A", c, "schematic", "full") for c in ("tt", "ss", "ff", "sf", "fs")])
    assert check.coverage(table, gates, {**base, **named}) == []
    g_full = gates + (check.Gate("g3", "g3.csv", "schematic", {"ci": "full", "check": "full"}, ids=("A",)),)
    e = check.coverage(table, g_full, base)
    assert sorted(x.split(":")[0] for x in e) == ["A fs schematic form full", "A sf schematic form full"], e


def test_each_kind_of_real_row_deleted_fails():
    """The real list with one row of each kind taken out (first, middle and last of its kind):
    a not-measured key and an item not built each become an error (a figure not met fails the
    run itself: test_deleted_row_of_the_list_fails and the report test)."""
    _, rows = spec.read(SPEC_CSV)
    unmet, _ = check.read_unmet(check.UNMET_CSV, rows)
    for kind, fn in (("not measured", lambda u: check.coverage(rows, check.GATES, u)),
                     ("not built", check.sow_errors)):
        keys = [k for k, u in unmet.items() if check.kind(u) == kind]
        assert keys, kind
        for k in (keys[0], keys[len(keys) // 2], keys[-1]):
            rest = {x: v for x, v in unmet.items() if x != k}
            errs = fn(rest)
            assert len(errs) == 1 and k[0] in errs[0], (k, errs)


# ---------------------------------------------------------------- items of the statement of work
def _tree(tmp_path, measure="sim", verify="drc"):
    (tmp_path / "Makefile").write_text(f"MEASURE := {measure}\nVERIFY := {verify}\n")
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_x.py").write_text("def test_planted_case():\n    pass\n")
    (tmp_path / "a.txt").write_text("x")
    return tmp_path


@pytest.mark.parametrize("ev,ok", [("path:a.txt", True), ("path:b.txt", False),
                                   ("make:sim", True), ("make:drc", True), ("make:tile-drc", False),
                                   ("test:tests/test_x.py::test_planted_case", True),
                                   ("test:tests/test_x.py::test_planted", False),
                                   ("test:tests/test_y.py::test_planted_case", False)])
def test_each_kind_of_evidence(tmp_path, ev, ok):
    root = _tree(tmp_path)
    assert (check.evidence_missing(("X", "r", "w", (ev,)), root) == []) == ok


def test_evidence_with_no_gate_list_cannot_be_judged(tmp_path):
    (tmp_path / "Makefile").write_text("all:\n")
    with pytest.raises(check.CheckError, match="MEASURE"):
        check.evidence_missing(("X", "r", "w", ("make:sim",)), tmp_path)


def test_items_built_and_not_built_against_the_list(tmp_path, monkeypatch):
    root = _tree(tmp_path)
    monkeypatch.setattr(check.brief, "ITEMS", [("SOW_A", "requirement 1", "a", ("path:a.txt",)),
                                               ("SOW_B", "requirement 7", "b", ("path:b.txt", "make:sim"))])
    row = lambda k: {(k, "-", "sow", "-"): {}}
    assert check.sow_errors(row("SOW_B"), root) == []
    e = check.sow_errors({}, root)                                 # the not-built row deleted
    assert len(e) == 1 and e[0].startswith("SOW_B") and "path:b.txt missing" in e[0], e
    e = check.sow_errors({**row("SOW_B"), **row("SOW_A")}, root)   # a built item listed
    assert len(e) == 1 and "SOW_A is built" in e[0], e
    (root / "b.txt").write_text("x")                               # SOW_B built: its row must go
    e = check.sow_errors(row("SOW_B"), root)
    assert len(e) == 1 and "SOW_B is built" in e[0], e


@pytest.mark.parametrize("row,msg", [
    (["SOW_NOKIT", "-", "sow", "-", "not built", "-", "requirement 7", "x", "y"], "no such item"),
    (["SOW_LEF", "tt", "sow", "-", "not built", "-", "requirement 7", "x", "y"], "corner 'tt'"),
    (["SOW_LEF", "-", "sow", "-", "half built", "-", "requirement 7", "x", "y"], "value 'half built'"),
    (["SOW_LEF", "-", "sow", "-", "not built", "-", "requirement 6", "x", "y"], "brief 'requirement 6'"),
    (["SOW_LEF", "-", "sow", "-", "not built", "-", "requirement 7", "", "y"], "why and closes_with"),
])
def test_a_wrong_item_row_is_an_error(tmp_path, row, msg):
    u = tmp_path / "u.csv"
    u.write_text(",".join(check.UNMET_COLS) + "\n")
    with open(u, "a", newline="") as fh:
        csv.writer(fh).writerow(row)
    _, rows = spec.read(SPEC_CSV)
    _, errs = check.read_unmet(u, rows)
    assert any(msg in e for e in errs), errs


# ---------------------------------------------------------------- the printed list
def test_make_unmet_prints_every_row_and_fails_on_a_broken_list(tmp_path, capsys):
    assert check.unmet_only(check.UNMET_CSV) == 0
    out = capsys.readouterr().out
    n = sum(1 for l in check.UNMET_CSV.read_text().splitlines()[1:] if l.strip() and not l.startswith(("#", "id,")))
    assert re.search(rf"^unmet rows: {n} \(\d+ not met, \d+ not measured, \d+ not built\)$", out, re.M), out[-300:]
    assert out.count("\n  NOT ") == n
    assert check.unmet_only(tmp_path / "none.csv") == 1                    # missing
    garbled = tmp_path / "g.csv"
    garbled.write_text("id,corner,value\nCORE_IDD,tt,1\n")
    assert check.unmet_only(garbled) == 1                                  # wrong header
    short = tmp_path / "s.csv"
    short.write_text(",".join(check.UNMET_COLS) + "\nCORE_IDD,tt,schematic\n")
    assert check.unmet_only(short) == 1                                    # a row with fields missing
    assert "s.csv line 2: 3 fields, not 9" in capsys.readouterr().err


def test_a_level_runs_at_its_own_corners(real, capsys):
    s, r, u, tmp = real
    assert check.main(["--level", "ci", "--corners", "full", "--spec", str(s), "--results", str(r),
                       "--unmet", str(u)]) == 2
    assert "a level runs at its own corners" in capsys.readouterr().err


def test_a_missing_results_file_fails(real, capsys, tmp_path):
    s, r, u, tmp = real
    assert check.main(["--level", "ci", "--spec", str(s), "--results", str(tmp_path / "no.csv"),
                       "--unmet", str(u), "--report", str(tmp / "rep.md")]) == 2
    assert "does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("text,msg", [("id,corner,value\nCORE_IDD,tt,1\n", "header"),
                                      ("id,corner,source,form,value\nCORE_IDD,tt,schematic\n", "fields"),
                                      ("", "header")])
def test_a_garbled_results_file_fails(real, capsys, text, msg):
    s, r, u, tmp = real
    r.write_text(text)
    assert check.main(["--level", "ci", "--spec", str(s), "--results", str(r),
                       "--unmet", str(u), "--report", str(tmp / "rep.md")]) == 2
    assert msg in capsys.readouterr().err
