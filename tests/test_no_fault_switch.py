"""No fault switch in the product: planted faults are patches that tests apply to copies
(tests/faults), never a parameter, flag, option or variable of `ringvco/` or the Makefile.

The scan reads every module of `ringvco/` (its syntax tree: function parameters, module and
class variables, command-line options) and the Makefile, and names every identifier or option
that speaks of a fault (fault, mutate, plant, inject, bug, swap) or that a planted-fault switch
used before (SHIELD_EVERY_TRACK, a parameter named off).  It is held to fail on copies of product files with a
switch planted, and on an empty or missing tree."""
import ast
import re
import shutil
from pathlib import Path

import pytest

from conftest import ROOT

WORDS = re.compile(r"(?<!de)fault|mutat|plant|inject|bug|swap|shield_every", re.I)
# names that carry a word above but are no switch (none at present)
ALLOWED: set = set()


def scan(pkg: Path, makefile: Path) -> list[str]:
    mods = sorted(pkg.glob("*.py"))
    if not mods:
        raise FileNotFoundError(f"no Python module under {pkg}")
    if not makefile.is_file():
        raise FileNotFoundError(f"{makefile} missing")
    hits = []
    for m in mods:
        tree = ast.parse(m.read_text(), filename=str(m))
        for node in ast.walk(tree):
            names, params = [], []
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
                a = node.args
                params = [x.arg for x in a.posonlyargs + a.args + a.kwonlyargs]
                names += params + [x.arg for x in (a.vararg, a.kwarg) if x]
                names.append(node.name)
            elif isinstance(node, (ast.Assign, ast.AnnAssign)):
                tg = node.targets if isinstance(node, ast.Assign) else [node.target]
                names += [t.id for t in tg if isinstance(t, ast.Name)]
            elif isinstance(node, ast.Call) and getattr(node.func, "attr", "") == "add_argument":
                names += [c.value for c in node.args if isinstance(c, ast.Constant) and isinstance(c.value, str)]
            for n in names:
                if (WORDS.search(n) or n in params and n == "off") and n not in ALLOWED:
                    hits.append(f"{m.name}:{node.lineno}: {n}")
    for i, ln in enumerate(makefile.read_text().splitlines(), 1):
        if re.search(r"--(fault|plant|mutate|swap)\w*|\bFAULT\w*\s*[:?]?=", ln, re.I):
            hits.append(f"{makefile.name}:{i}: {ln.strip()}")
    return sorted(set(hits))


def test_no_fault_switch_in_the_product():
    hits = scan(ROOT / "ringvco", ROOT / "Makefile")
    assert not hits, hits


def _copy(tmp_path):
    pkg = tmp_path / "ringvco"
    shutil.copytree(ROOT / "ringvco", pkg, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    return pkg, tmp_path / "Makefile"


@pytest.mark.parametrize("where,old,new", [
    ("layout.py", "def build_stage(name=\"stage\") -> dict:", "def build_stage(name=\"stage\", mutate=None) -> dict:"),
    ("mixbench.py", "def main(argv=None):", "MIX_SWAP = None\n\n\ndef main(argv=None):"),
    ("verify.py", "def main(argv=None) -> int:", "def main(argv=None, off=True) -> int:"),
    ("Makefile", "$(PY) -m ringvco.mixbench --corners tt --form short --netlist syn --ref run",
     "$(PY) -m ringvco.mixbench --corners tt --form short --netlist syn --ref run --fault"),
])
def test_scan_finds_a_planted_switch(tmp_path, where, old, new):
    """A copy of the product with one switch planted (a deliberate test bug): the scan must
    name it; the same copy unedited (the control) must scan clean."""
    pkg, mk = _copy(tmp_path)
    assert scan(pkg, mk) == [], "control: the unedited copy must scan clean"
    f = mk if where == "Makefile" else pkg / where
    text = f.read_text()
    assert text.count(old) == 1, (where, old)
    f.write_text(text.replace(old, new))
    hits = scan(pkg, mk)
    assert len(hits) == 1 and hits[0].startswith(f.name), hits


def test_scan_of_nothing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        scan(tmp_path / "ringvco", tmp_path / "Makefile")
    (tmp_path / "ringvco").mkdir()
    (tmp_path / "ringvco" / "x.py").write_text("")
    with pytest.raises(FileNotFoundError):
        scan(tmp_path / "ringvco", tmp_path / "Makefile")
