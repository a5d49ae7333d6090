"""The spec checker must fail on planted faults made from the real table and results."""
import csv
import io
import re
import shutil

import pytest

from ringvco import check, spec
from ringvco.paths import RESULTS, SPEC_CSV


@pytest.fixture()
def real(tmp_path):
    if not (RESULTS / "model.csv").is_file():
        pytest.skip("run `make model` first")
    s, r = tmp_path / "spec.csv", tmp_path / "model.csv"
    shutil.copy(SPEC_CSV, s)
    _, rows = spec.read(s)
    # an all-pass result set: each row's own limit (so the baseline is known to pass)
    with open(r, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["id", "corner", "source", "value"])
        for row in rows:
            v = row["min"] if row["min"] is not None else row["max"]
            for c in ("tt", "ss", "ff", "sf", "fs", "-"):
                w.writerow([row["id"], c, "model", v])
    return s, r, tmp_path


def _check(s, r, tmp, *extra):
    return check.main(["--source", "model", "--corners", "full", "--spec", str(s),
                       "--results", str(r), "--report", str(tmp / "rep.md"), *extra])


def test_baseline_passes(real):
    s, r, tmp = real
    assert _check(s, r, tmp) == 0


def test_planted_out_of_limit_fails(real, capsys):
    s, r, tmp = real
    rows = list(csv.reader(open(r)))
    for row in rows:
        if row[0] == "CORE_IDD" and row[1] == "ss":
            row[3] = "1.51"          # 10 uA above the 1.5 mA limit
    csv.writer(open(r, "w", newline="")).writerows(rows)
    assert _check(s, r, tmp) == 1
    assert re.search(r"^FAIL\s+CORE_IDD\s+ss", capsys.readouterr().out, re.M)


def test_missing_measurement_fails(real, capsys):
    s, r, tmp = real
    rows = [x for x in csv.reader(open(r)) if not (x[0] == "CORE_PN" and x[1] == "ff")]
    csv.writer(open(r, "w", newline="")).writerows(rows)
    assert _check(s, r, tmp) == 1
    assert "no measurement" in capsys.readouterr().out


@pytest.mark.parametrize("bad", ["nan", "", "oscillation failed"])
def test_bad_value_fails(real, bad):
    s, r, tmp = real
    rows = list(csv.reader(open(r)))
    for row in rows:
        if row[0] == "CORE_FINE" and row[1] == "tt":
            row[3] = bad
    csv.writer(open(r, "w", newline="")).writerows(rows)
    assert _check(s, r, tmp) == 1


def test_dropped_spec_row_fails(real, capsys):
    s, r, tmp = real
    lines = [l for l in s.read_text().splitlines() if not l.startswith("CORE_AREA,")]
    s.write_text("\n".join(lines) + "\n")
    assert _check(s, r, tmp) == 1
    assert "CORE_AREA: row dropped" in capsys.readouterr().out


def test_changed_brief_figure_fails(real, capsys):
    s, r, tmp = real
    s.write_text(s.read_text().replace("CORE_PN,core,Phase noise at 1 MHz offset,\"f0 = 2.44 GHz, "
                                       "single-sideband L(f)\",dBc/Hz,,-85",
                                       "CORE_PN,core,Phase noise at 1 MHz offset,\"f0 = 2.44 GHz, "
                                       "single-sideband L(f)\",dBc/Hz,,-80"))
    assert _check(s, r, tmp) == 1
    assert "brief figure changed" in capsys.readouterr().out


def test_every_brief_row_in_real_table():
    _, rows = spec.read(SPEC_CSV)
    assert check.integrity(rows) == []


def test_model_predictions_meet_the_table():
    """The spec checker on the model's predictions for the rows that have no simulation
    method yet (the core's other rows are measured on the schematic)."""
    if not (RESULTS / "model.csv").is_file():
        pytest.skip("run `make model` first")
    assert check.main(["--source", "model", "--corners", "full", "--ids", "model-only",
                       "--report", str(RESULTS / "spec_check_test.md")]) == 0


def test_pending_row_is_not_a_pass_and_cannot_hide_a_measurement(real, capsys):
    s, r, tmp = real
    # pending on a measured row is an error (a pending flag must not hide a result)
    assert _check(s, r, tmp, "--pending", "CORE_PN") == 1
    assert "marked pending but measured" in capsys.readouterr().out


def test_moved_frozen_limit_fails(real, capsys):
    """Planted: a confirmed (frozen) limit relaxed in the table must fail the table check."""
    s, r, tmp = real
    txt = s.read_text()
    lines = txt.splitlines()
    for i, l in enumerate(lines):
        if l.startswith("CORE_PUSH,"):
            f = next(csv.reader([l]))
            f[8] = "1.6"   # max 1.5 -> 1.6
            buf = io.StringIO()
            csv.writer(buf, lineterminator="").writerow(f)
            lines[i] = buf.getvalue()
    s.write_text("\n".join(lines) + "\n")
    assert _check(s, r, tmp) == 1
    assert "CORE_PUSH: limit" in capsys.readouterr().out
