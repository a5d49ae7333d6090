"""The gates are file targets: a stamp build/results/.stamp/<gate>.<LEVEL> per gate, remade only
when an input it reads changed.  Nothing is simulated here: in the repo root only make's question
(-q), dry-run (-n) and what-if (-W FILE -n) modes run, at LEVEL=ci; the cases that need the
stamps of `make gates LEVEL=ci` (as in `make test`, where this runs after the gates) say so.  A
sandbox (the Makefile and its input files copied to a temporary folder, every recipe command
replaced by `true` or `false`) checks the graph and the stamps' life without any stamp of the
repo."""
import ast
import os
import re
import shutil
import subprocess

import pytest

from ringvco.paths import ROOT

MK = (ROOT / "Makefile").read_text()
STAMPS = "build/results/.stamp"


def _list(name: str) -> list[str]:
    return re.search(rf"^{name} := (.+)$", MK, re.M).group(1).split()


MEASURE, VERIFY = _list("MEASURE"), _list("VERIFY")
GATES = MEASURE + VERIFY
# the timer's part name of each gate's recipe (`$(TIMED) <part> ...`) where it is not the gate's
PART = {"mc-sim": "mc", "buf-pex-sim": "buf-pex", "div-pex-sim": "div-pex", "mux-pex-sim": "mux-pex",
        "guard-check": "guard"}
# gate -> the gates whose results it reads (the Makefile's prerequisites)
READS = {"pn-short": ["sim"], "mc-sim": ["sim"], "mux-sim": ["sim"], "mux-pex-sim": ["sim"],
         "ring-mc": ["ring-pex"], "ring-pn": ["ring-pex"], "core3-sim": ["ring-pex"],
         "core3-start": ["core3-sim"], "core3-pn": ["core3-sim", "ring-pn"]}
LAYOUT_GATES = ["drc", "lvs", "guard-check", "area", "pex", "buf-pex-sim", "div-pex-sim",
                "mux-pex-sim", "ring-pex"]
REG_GDS = re.search(r"^REG_GDS := (.+)$", MK, re.M).group(1)
DROP = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES", "LEVEL", "MC_RUNS", "TIMED", "PY", "PYTHON_SYS")


def make(*args, cwd=ROOT, level="ci"):
    env = {k: v for k, v in os.environ.items() if k not in DROP}
    return subprocess.run(["make", "--no-print-directory", *args, f"LEVEL={level}"], cwd=cwd, env=env,
                          capture_output=True, text=True)


def ran(out: str, gate: str) -> bool:
    """A recipe line of the gate (or of netlist, layout, reg-pnr) in make's output."""
    part = PART.get(gate, gate)
    return any(re.search(rf"(^|\s)(-m ringvco\.timed|true|false) {re.escape(part)} ", ln)
               for ln in out.splitlines())


def up_to_date(gate: str, cwd=ROOT, level="ci") -> bool:
    return make("-q", gate, cwd=cwd, level=level).returncode == 0


def need(gate: str):
    assert up_to_date(gate), (f"{gate} is not up to date at LEVEL=ci: this case needs the stamps of "
                              f"`make gates LEVEL=ci` under {STAMPS}")


# ---- the repo after the gates (LEVEL=ci stamps)

@pytest.mark.parametrize("gate", GATES)
def test_every_gate_is_up_to_date_after_the_gates(gate):
    """No gate writes an input of another gate: after `make gates LEVEL=ci`, every gate stands."""
    p = make("-q", gate)
    assert p.returncode == 0, f"make -q {gate} LEVEL=ci: rc {p.returncode}\n{make('-n', gate).stdout}"


@pytest.mark.parametrize("gate,read", [(g, r) for g, rs in READS.items() for r in rs])
def test_a_gate_reading_results_does_not_remake_their_gate(gate, read):
    need(read)
    out = make("-n", gate).stdout
    assert not ran(out, read), out
    out = make("-W", f"{STAMPS}/{read}.ci", "-n", gate).stdout     # new results: the reader again
    assert ran(out, gate) and not ran(out, read), out


def test_mc_sim_after_sim_prints_no_sim_recipe():
    need("sim")
    assert "ringvco.benches" not in make("-n", "mc-sim").stdout


def test_a_result_of_one_level_is_not_up_to_date_for_the_other():
    need("sim")
    assert not up_to_date("sim", level="check")
    assert "ringvco.benches" in make("-n", "sim", level="check").stdout


def test_a_new_design_remakes_the_netlist_and_the_benches():
    out = make("-W", "ringvco/design.py", "-n", "sim").stdout
    assert ran(out, "netlist") and "ringvco.cells" in out, out
    assert ran(out, "sim") and "ringvco.benches" in out, out


def _imports(mod: str, seen: set) -> set:
    """ringvco modules that `mod` imports, transitively."""
    if mod in seen:
        return seen
    seen.add(mod)
    for n in ast.walk(ast.parse((ROOT / "ringvco" / f"{mod}.py").read_text())):
        names = []
        if isinstance(n, ast.ImportFrom) and (n.level == 1 or (n.module or "").startswith("ringvco")):
            mod_path = (n.module or "").removeprefix("ringvco").lstrip(".")
            names = [mod_path.split(".")[0]] if mod_path else [a.name for a in n.names]
        elif isinstance(n, ast.Import):
            names = [a.name.split(".")[1] for a in n.names if a.name.startswith("ringvco.")]
        for m in names:
            if (ROOT / "ringvco" / f"{m}.py").is_file():
                _imports(m, seen)
    return seen


NETLIST_PY = sorted(_imports("cells", {"__init__"}))


def test_the_netlist_is_not_remade_for_a_module_it_does_not_read():
    assert "divbench" not in NETLIST_PY
    need("netlist")
    assert not ran(make("-W", "ringvco/divbench.py", "-n", "netlist").stdout, "netlist")
    out = make("-W", "ringvco/divbench.py", "-n", "sim").stdout     # the benches read all Python
    assert ran(out, "sim") and not ran(out, "netlist"), out


def test_the_netlist_reads_no_xschem_file_it_does_not_write():
    """The netlist's hierarchies (vco_core, ring3, bias3, start3) use only the cells that
    ringvco.cells writes into xschem/: those files are its output, not its input."""
    from ringvco import cells
    written = {c().name for c in cells.CELLS}
    seen, todo = set(), ["vco_core", "ring3", "bias3", "start3"]
    while todo:
        c = todo.pop()
        if c in seen:
            continue
        seen.add(c)
        for sym in re.findall(r"^C \{([^}/]+)\.sym\}", (ROOT / "xschem" / f"{c}.sch").read_text(), re.M):
            if (ROOT / "xschem" / f"{sym}.sym").is_file():
                todo.append(sym)
    assert seen <= written, seen - written


@pytest.mark.parametrize("changed,gate", [
    ("ringvco/divbench.py", "core3-start"),          # every gate reads all Python
    ("sim/core3/tb_start3.sp", "core3-start"),
    ("spec/corners.csv", "sim"),
])
def test_a_changed_input_remakes_the_gate(changed, gate):
    need(gate)
    out = make("-W", changed, "-n", gate).stdout
    assert ran(out, gate), out


@pytest.mark.parametrize("gate", GATES)
def test_a_stamp_is_touched_last_in_its_gates_recipe(gate):
    """In make's dry run of every rule (-B), the gate's recipe opens by removing its stamps and
    closes by touching its own: the touch runs only when every line before it succeeded."""
    lines = make("-n", "-B", gate).stdout.splitlines()
    stamp = f"{STAMPS}/{gate}.ci"
    assert lines[-1] == f"touch {stamp}", lines[-3:]
    clear = [i for i, ln in enumerate(lines) if ln.startswith("mkdir -p") and f"rm -f {stamp} " in ln]
    assert len(clear) == 1, lines
    body = lines[clear[0] + 1:-1]
    assert body and ran("\n".join(body), gate) and not any(ln.startswith("touch ") for ln in body), body


def test_garbled_goals_and_levels_fail():
    p = make("-n", "nosuchgate")
    assert p.returncode != 0 and "nosuchgate" in p.stderr
    p = make("-n", "sim", level="nolevel")
    assert p.returncode != 0 and "LEVEL=nolevel" in p.stderr


# ---- the sandbox: the same Makefile on copies of its inputs, recipes replaced

FAKE = ["TIMED=true", "PY=true", "PYTHON_SYS=true"]


def _sandbox(d):
    for f in ["Makefile", "requirements.txt"]:
        shutil.copy(ROOT / f, d / f)
    for sub in ["ringvco", "sim", "spec", "layout", "rtl", "digital"]:
        shutil.copytree(ROOT / sub, d / sub, ignore=shutil.ignore_patterns("__pycache__"))
    for f in [".venv/.installed", REG_GDS]:          # the venv and the routed macro, newer
        (d / f).parent.mkdir(parents=True, exist_ok=True)
        (d / f).touch()
    return d


def smake(d, *args, level="ci", fake=FAKE):
    return make(*args, *fake, cwd=d, level=level)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    d = _sandbox(tmp_path_factory.mktemp("tree"))
    p = smake(d, "gates")
    assert p.returncode == 0, p.stderr
    return d, p.stdout


def test_sandbox_runs_every_gate_once_and_then_nothing(built):
    d, out = built
    for part in [PART.get(g, g) for g in GATES] + ["netlist", "layout", "spur"]:   # the macro stands
        n = sum(1 for ln in out.splitlines() if ln.startswith(f"true {part} "))
        assert n == 1, (part, n)
    again = smake(d, "gates")
    assert again.returncode == 0 and not re.search(r"^(true|touch) ", again.stdout, re.M), again.stdout
    for g in GATES:
        assert up_to_date(g, cwd=d), g
        assert not up_to_date(g, cwd=d, level="check"), g


@pytest.mark.parametrize("gate,read", [(g, r) for g, rs in READS.items() for r in rs]
                         + [(g, "layout") for g in LAYOUT_GATES])
def test_sandbox_new_results_remake_their_readers_only(built, gate, read):
    d, _ = built
    stamp = f"{STAMPS}/{read}" + ("" if read == "layout" else ".ci")
    out = smake(d, "-W", stamp, "-n", gate).stdout
    assert ran(out, gate) and not ran(out, read), out


@pytest.mark.parametrize("changed,remade,kept", [
    ("ringvco/design.py", ["netlist", "layout", "sim", "reg-func"], []),
    ("ringvco/divbench.py", ["core3-start", "ring-pex", "layout"], ["netlist"]),
    ("ringvco/mc.py", ["sim", "mc-sim", "reg-drc"], ["netlist"]),
    ("sim/ring/tb_ring3.sp", ["ring-sim", "sim", "core3-pn"], ["netlist", "layout"]),
    ("spec/corners.csv", ["sim", "drc"], ["netlist", "layout"]),
    ("spec/spec.csv", ["mc-sim", "area"], ["netlist", "layout"]),
    ("layout/lib.tcl", ["layout", "drc", "lvs", "ring-pex", "core3-pn"], ["sim", "netlist"]),
    ("rtl/trimreg.v", ["reg-pnr", "reg-func", "reg-drc", "reg-lvs", "reg-gl-routed"], ["sim", "netlist"]),
    ("rtl/tb_trimreg.v", ["reg-func", "reg-gl-routed"], ["reg-pnr", "sim"]),
    ("digital/trimreg/config.mk", ["reg-pnr", "reg-drc"], ["sim"]),
    (f"{STAMPS}/netlist", ["sim", "ring-sim", "layout", "buf-sim", "reg-func"], []),
    (f"{STAMPS}/ring-pex.ci", ["core3-sim", "core3-start", "core3-pn", "ring-mc"], ["layout", "sim"]),
])
def test_sandbox_a_changed_input_remakes_what_reads_it(built, changed, remade, kept):
    d, _ = built
    out = smake(d, "-W", changed, "-n", "gates").stdout
    for g in remade:
        assert ran(out, g), (changed, g)
    for g in kept:
        assert not ran(out, g), (changed, g)


@pytest.mark.parametrize("mod", NETLIST_PY)
def test_sandbox_the_netlist_depends_on_every_module_it_imports(built, mod):
    d, _ = built
    assert ran(smake(d, "-W", f"ringvco/{mod}.py", "-n", "netlist").stdout, "netlist"), mod


def test_sandbox_a_new_set_up_check_remakes_no_gate(built):
    """The set-up check's stamp is an order-only prerequisite: it must exist, its age is no input."""
    d, _ = built
    assert smake(d, "setup-check").returncode == 0 and smake(d, "-q", "gates").returncode == 0
    out = smake(d, "-W", f"{STAMPS}/setup-check", "-n", "gates").stdout
    assert not re.search(r"^true ", out, re.M), out


def test_sandbox_a_stamp_is_written_only_after_success(tmp_path):
    d = _sandbox(tmp_path)
    sim = d / STAMPS / "sim.ci"
    p = smake(d, "sim", fake=["TIMED=false", "PY=true", "PYTHON_SYS=true"])   # the netlist fails
    assert p.returncode != 0 and not sim.exists() and not (d / STAMPS / "netlist").exists()
    assert smake(d, "mc-sim").returncode == 0 and sim.exists()
    p = smake(d, "-W", "ringvco/benches.py", "sim", fake=["TIMED=false", "PY=true", "PYTHON_SYS=true"])
    assert p.returncode != 0 and not sim.exists()          # a failed rerun leaves no stamp either
    assert not up_to_date("mc-sim", cwd=d)                   # nor its readers up to date
    assert smake(d, "mc-sim").returncode == 0 and up_to_date("mc-sim", cwd=d)


def test_sandbox_one_stamp_per_level_and_form(tmp_path):
    d = _sandbox(tmp_path)
    assert smake(d, "mc-sim").returncode == 0
    assert smake(d, "sim", level="check").returncode == 0        # rewrites sim's results
    assert not (d / STAMPS / "sim.ci").exists() and up_to_date("sim", cwd=d, level="check")
    assert not up_to_date("mc-sim", cwd=d) and not up_to_date("mc-sim", cwd=d, level="check")
    assert smake(d, "mc-sim", "MC_RUNS=3").returncode == 0       # a hand-set run count
    assert (d / STAMPS / "mc-sim.ci.runs3").exists() and not up_to_date("mc-sim", cwd=d)
