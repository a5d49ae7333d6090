"""Nothing is skipped or ignored outside spec/unmet.csv: no pytest skip or expected failure, no
shell "or true", no make recipe line whose failure is ignored, no wall-clock limit deciding a
result.  Each pattern is shown to match a planted line, so the grep itself can fail.  (The
patterns are assembled from pieces so that this file does not match its own grep.)"""
import re

import pytest

from ringvco.paths import ROOT

FORBIDDEN = {
    "pytest skip": re.compile(r"pytest\s*\.\s*skip|mark\s*\.\s*skip|importorskip|\bskipif\b"),
    "expected failure": re.compile("xf" + "ail", re.I),
    "ignored exit code": re.compile(r"\|" + r"\|\s*(true|:|exit\s+0|echo\b)|;\s*true\s*$|\bset\s+\+e\b"),
    "make ignore-errors prefix": re.compile(r"^\t[@+]*-"),
    "make .IGNORE": re.compile(r"^\.IGNORE\b|--ignore-errors|\s-i\s"),
    "wall-clock limit": re.compile(r"\btimeout\s*=|\btimeout\s+\d"),
}
SELF = "test_no_skips.py"


def _files():
    fs = [ROOT / "Makefile", *sorted((ROOT / ".ci").glob("*"))]
    fs += [p for p in sorted((ROOT / "tests").rglob("*")) if p.is_file() and p.suffix in (".py", ".sh", "")
           and p.name != SELF and "__pycache__" not in p.parts]
    fs += sorted((ROOT / "ringvco").glob("*.py"))
    return fs


def scan(files):
    hits = []
    for f in files:
        for n, line in enumerate(f.read_text(errors="replace").splitlines(), 1):
            for what, pat in FORBIDDEN.items():
                if what.startswith("make") and f.name != "Makefile":
                    continue
                if pat.search(line):
                    hits.append(f"{f}:{n}: {what}: {line.strip()}")
    return hits


def test_nothing_is_skipped_or_ignored():
    assert scan(_files()) == []


@pytest.mark.parametrize("line", [
    "    pytest" + ".skip('later')", "@pytest.mark." + "skip", "@pytest.mark.xf" + "ail",
    "\tmake drc |" + "| true", "\tcmd |" + "| :", "\t-" + "rm build", "set " + "+e",
    "subprocess.run(cmd, time" + "out=60)", "\tcmd |" + "| exit 0"])
def test_each_pattern_catches_a_planted_line(tmp_path, line):
    f = tmp_path / "Makefile"
    f.write_text(line + "\n")
    assert scan([f]), line


def test_capturing_an_exit_code_is_not_ignoring_it(tmp_path):
    f = tmp_path / "Makefile"
    f.write_text("\trc=0; make gates || rc=$$?; exit $$rc\n")
    assert scan([f]) == []


def _test_recipe_commands(mk: str) -> list[str]:
    """The shell commands of the Makefile's `test:` recipe block (the one with `rc=0`)."""
    body = re.search(r"^test:.*\n((?:\t.*\n)+)", mk, re.M).group(1)
    block = body[body.index("rc=0;"):]
    cmds = [c.strip().rstrip("\\").strip() for c in block.splitlines()]
    return [c for c in cmds if c and not c.startswith("rc=0")]


def test_every_command_of_make_test_has_its_exit_code_read():
    """Each command in `make test`'s shell block captures its exit code into rc (the run's exit
    status) or is the final `exit $$rc`: the unmet list print and the time summary included."""
    cmds = _test_recipe_commands((ROOT / "Makefile").read_text())
    assert cmds[-1] == "exit $$rc", cmds[-1]
    loose = [c for c in cmds[:-1] if "|| rc=$$?" not in c]
    assert not loose, loose


def test_a_print_step_whose_exit_code_is_dropped_is_caught():
    mk = (ROOT / "Makefile").read_text().replace(
        "-m ringvco.check --unmet-only || rc=$$?; \\", "-m ringvco.check --unmet-only; \\")
    cmds = _test_recipe_commands(mk)
    assert [c for c in cmds[:-1] if "|| rc=$$?" not in c]
