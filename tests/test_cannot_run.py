"""A check that cannot run fails: the kit's KLayout decks missing, a deck that writes no report or a
log without its verdict line, a report database that does not parse.  None of these may read as
clean.  (A results file missing or garbled, and a spec-check report without its verdict line:
tests/test_checker.py.)  The kit is replaced by a copy of its layout that holds only what the
set-up check needs (.spiceinit), with stub decks written here where a case needs one."""

import pytest

from ringvco import env, trimreg, verify


def _one_box(tmp_path, cell):
    """A one-box GDS (cell `cell`), made with the klayout module of the kit-deck Python."""
    import subprocess
    out = tmp_path / f"{cell}.gds"
    code = (f"import klayout.db as db; ly = db.Layout(); c = ly.create_cell({cell!r}); "
            "c.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000)); "
            f"ly.write({str(out)!r})")
    subprocess.run([env.kit_python(), "-c", code], check=True)
    return out


@pytest.fixture()
def gds(tmp_path):
    return _one_box(tmp_path, "tiny")


@pytest.fixture()
def kit(tmp_path, monkeypatch):
    """PDK_ROOT pointing at a kit with no KLayout decks; returns the deck folder to fill."""
    root = tmp_path / "pdk"
    (root / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    (root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").write_text("* stub\n")
    monkeypatch.setenv("PDK_ROOT", str(root))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    return root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def _stub(kit, kind, body):
    d = kit / kind
    d.mkdir(parents=True, exist_ok=True)
    (d / f"run_{kind}.py").write_text("import sys\n" + body + "\n")


def test_drc_with_the_decks_missing_fails(kit, gds, tmp_path):
    with pytest.raises(RuntimeError, match="no results database"):
        verify.drc(gds, "tiny", run_dir=tmp_path / "drc", mp=1)


def test_drc_deck_that_writes_no_report_fails(kit, gds, tmp_path):
    _stub(kit, "drc", "print('DRC run'); sys.exit(0)")
    with pytest.raises(RuntimeError, match="no results database"):
        verify.drc(gds, "tiny", run_dir=tmp_path / "drc", mp=1)


def test_drc_report_that_does_not_parse_fails(kit, gds, tmp_path):
    _stub(kit, "drc", "import pathlib; d = [a.split('=', 1)[1] for a in sys.argv if a.startswith('--run_dir=')][0]\n"
                      "pathlib.Path(d, 'tiny_tiny_full.lyrdb').write_text('<report-database><items>')")
    with pytest.raises(Exception):
        verify.drc(gds, "tiny", run_dir=tmp_path / "drc", mp=1)


def test_drc_deck_failing_without_violations_is_not_clean(kit, gds, tmp_path):
    _stub(kit, "drc", "import pathlib; d = [a.split('=', 1)[1] for a in sys.argv if a.startswith('--run_dir=')][0]\n"
                      "pathlib.Path(d, 'tiny_tiny_full.lyrdb').write_text("
                      "'<?xml version=\"1.0\"?><report-database><items/></report-database>')\nsys.exit(1)")
    r = verify.drc(gds, "tiny", run_dir=tmp_path / "drc", mp=1)
    assert not r["ok"] and r["rc"] == 1 and not r["violations"], r


@pytest.mark.parametrize("body", [None, "print('LVS ran'); sys.exit(0)"])
def test_lvs_without_its_verdict_line_fails(kit, gds, tmp_path, body):
    """The decks missing, or a deck that exits 0 with a log lacking 'Netlists match': no verdict,
    not clean, and the finger check (run on the same deck) reports a failure too."""
    if body:
        _stub(kit, "lvs", body)
    net = tmp_path / "tiny.spice"
    net.write_text(".subckt tiny\n.ends\n")
    r = verify.lvs(gds, "tiny", net, run_dir=tmp_path / "lvs")
    assert not r["ok"] and "NO VERDICT" in r["verdict"], r
    assert r["fingers"], r


def test_register_decks_missing_fail(kit, tmp_path):
    gds = _one_box(tmp_path, "trimreg")
    ok, msg = trimreg.drc(gds, run_dir=tmp_path / "rdrc" / "drc")
    assert not ok and "no DRC report" in msg, msg
    net = tmp_path / "t.cdl"
    net.write_text(".subckt trimreg\n.ends\n")
    ok, msg = trimreg.lvs(gds, net, run_dir=tmp_path / "rlvs")
    assert not ok and msg.startswith("no outcome line"), msg


def test_register_lvs_log_without_its_outcome_line_fails(kit, gds, tmp_path):
    _stub(kit, "lvs", "print('Netlists match'); sys.exit(0)")
    net = tmp_path / "t.cdl"
    net.write_text(".subckt trimreg\n.ends\n")
    ok, msg = trimreg.lvs(gds, net, run_dir=tmp_path / "rlvs")
    assert not ok and msg.startswith("no outcome line"), msg


def test_verify_cli_fails_when_the_decks_are_missing(kit, gds, monkeypatch, capsys):
    """`make drc` / `make lvs` through the module's entry point: a missing deck is a non-zero exit,
    never 'clean'."""
    monkeypatch.setattr(verify, "BUILD", gds.parent.parent)
    (gds.parent.parent / "layout").mkdir(exist_ok=True)
    (gds.parent.parent / "layout" / "tiny.gds").write_bytes(gds.read_bytes())
    monkeypatch.setattr(verify, "VDIR", gds.parent / "v")
    with pytest.raises(RuntimeError):
        verify.main(["drc", "tiny"])
    net = gds.parent / "tiny.spice"
    net.write_text(".subckt tiny\n.ends\n")
    monkeypatch.setattr(verify, "_stage_netlist", lambda cell: net)
    assert verify.main(["lvs", "tiny"]) == 1
    assert "lvs: 0 of 1 cell(s) clean" in capsys.readouterr().out


def test_register_drc_of_an_empty_macro_is_a_named_fail(tmp_path):
    """A GDS whose trimreg cell holds nothing would come out of the deck clean: the register's
    DRC gate names the input instead; a missing GDS likewise."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.create_cell("trimreg")
    empty = tmp_path / "trimreg.gds"
    ly.write(str(empty))
    for g, word in ((empty, "holds no shapes"), (tmp_path / "none.gds", "missing")):
        ok, msg = trimreg.drc(g, run_dir=tmp_path / "rdrc" / "drc")
        assert not ok and msg.startswith("input:") and word in msg, msg
