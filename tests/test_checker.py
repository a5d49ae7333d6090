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


# ---------------------------------------------------------------- the real list, gates and Makefile
def test_real_unmet_list_is_valid_and_complete():
    _, rows = spec.read(SPEC_CSV)
    unmet, errs = check.read_unmet(check.UNMET_CSV, rows)
    assert errs == []
    assert check.coverage(rows, check.GATES, unmet, check.C.names("ci")) == []
    forms = {(g.source, f) for g in check.GATES for f in g.form.values()}
    for k in unmet:
        assert k[3] == "-" or (k[2], k[3]) in forms, k


def test_makefile_measures_every_gate():
    mk = (ROOT / "Makefile").read_text()
    measure = re.search(r"^MEASURE := (.*)$", mk, re.M).group(1).split()
    assert sorted(measure) == sorted(g.target for g in check.GATES)
    for g in check.GATES:
        assert re.search(rf"^{re.escape(g.target)}:", mk, re.M), g.target


def _report_keys(path):
    """(id, corner, source, form) -> verdict from a report written by the checker."""
    out = {}
    results_table = path.read_text().split("## The unmet list")[0]     # not the list appended to it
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
    check_forms = {(g.source, g.form["check"]) for g in check.GATES}
    listed = {k for k in unmet if (k[2], k[3]) in check_forms}
    unmet_in_report = {k for k, v in verdicts.items() if v.startswith("UNMET")}
    assert listed == unmet_in_report, (sorted(listed - unmet_in_report), sorted(unmet_in_report - listed))


def test_coverage_and_list_forms_can_fail(real):
    """Planted: an empty list leaves the extracted core's phase noise (no gate measures it)
    uncovered; a listed form no gate measures, and a '-' row for a figure a gate does measure,
    are errors of the list."""
    s, r, u, tmp = real
    _, rows = spec.read(s)
    errs = check.coverage(rows, check.GATES, {}, check.C.names("ci"))
    assert any(e.startswith("CORE_PN tt pex: no gate measures it") for e in errs), errs
    assert all("pex" in e for e in errs), errs          # every other pair has a gate
    base = ["--level", "ci", "--spec", str(s), "--results", str(r), "--unmet", str(u),
            "--report", str(tmp / "rep.md")]
    for row, msg in ((["CORE_IDD", "ss", "schematic", "runs7", "1.7", "max 1.5", "max 1.5", "x", "y"],
                      "form runs7 is not a form any gate measures"),
                     (["CORE_IDD", "ss", "schematic", "-", "not measured", "max 1.5", "max 1.5", "x", "y"],
                      "gate sim measures it")):
        u.write_text(",".join(check.UNMET_COLS) + "\n")
        with open(u, "a", newline="") as fh:
            csv.writer(fh).writerow(row)
        out = io.StringIO()
        import contextlib
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            check.main(base)
        assert msg in out.getvalue(), out.getvalue()[-500:]
