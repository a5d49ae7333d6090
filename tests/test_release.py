"""`make release` refuses, naming every row, while spec/unmet.csv holds one; with an empty list it
bundles what the gates built (netlists, GDS, extracted netlists, table, reports) with a MANIFEST."""
import csv
import subprocess
import sys

from ringvco import check, release
from ringvco.paths import ROOT


def _release(tmp_path, unmet):
    return subprocess.run([sys.executable, "-m", "ringvco.release", "--unmet", str(unmet),
                           "--out", str(tmp_path / "rel")], cwd=ROOT, capture_output=True, text=True)


def test_release_refused_while_the_real_list_holds_a_row(tmp_path):
    rows = release.unmet_rows(check.UNMET_CSV)
    p = _release(tmp_path, check.UNMET_CSV)
    if rows:
        assert p.returncode == 1 and "release refused" in p.stderr, p.stderr
        for r in rows:
            assert f"{r['id']} {r['corner']} {r['source']} {r['form']}" in p.stderr
        assert not (tmp_path / "rel").exists()
    else:
        assert p.returncode == 0, p.stderr


def test_release_refused_by_one_planted_row_and_built_without_it(tmp_path):
    head = ",".join(check.UNMET_COLS) + "\n"
    one = tmp_path / "one.csv"
    with open(one, "w", newline="") as fh:
        fh.write(head)
        csv.writer(fh).writerow(["CORE_IDD", "ss", "schematic", "short", "1.7", "max 1.5", "max 1.5",
                                 "planted", "nothing"])
    p = _release(tmp_path, one)
    assert p.returncode == 1 and "CORE_IDD ss schematic short (1.7 vs max 1.5)" in p.stderr, p.stderr
    empty = tmp_path / "empty.csv"
    empty.write_text(head)
    p = _release(tmp_path, empty)
    assert p.returncode == 0, p.stderr
    man = (tmp_path / "rel" / "MANIFEST").read_text()
    for part in ("netlist/vco_core.spice", "layout/vco_core.gds", "pex/vco_core_rc.spice",
                 "spec/spec.csv", "reports/spec_check.md"):
        assert part in man, part


def test_tree_check_fails_on_a_changed_committed_file(tmp_path):
    """`make test` ends with the committed-tree check: a build that rewrote a committed file (a
    picture, say) must fail it; ignored build output must not."""
    repo = tmp_path / "repo"
    repo.mkdir()
    git = lambda *a: subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", *a], cwd=repo,
                                    check=True, capture_output=True)
    git("init", "-q")
    (repo / ".gitignore").write_text("build/\n")
    (repo / "layout_ring.png").write_bytes(b"old")
    git("add", "-A")
    git("commit", "-q", "-m", "init")
    (repo / "build").mkdir()
    (repo / "build" / "x.gds").write_bytes(b"built")
    assert release.tree_unchanged(repo) == 0
    (repo / "layout_ring.png").write_bytes(b"redrawn")
    assert release.tree_unchanged(repo) == 1
