"""Study: the kit's `pre_layout` switch on the extracted devices (docs/pex.md, "Extracted devices
and the kit's pre_layout switch").  Evidence runs only; the flow's setting is ringvco.pex's.

    python -m ringvco.prelayout [model] [magic] [hand] [kpex] [ring]   # default: all
        -> build/prelayout/{model,magic,hand,kpex,ring}.json

model  ngspice op of one finger of every ring3 device class (stage3 and the extracted
       netlist's per-finger devices) at pre_layout 1 and 0, corners tt/ss/ff, gate swept 0..vdd
       with the drain at vdd/2 (source and bulk at the rail): PSP's intrinsic cgg (moves with
       dlq) and overlap cgsol/cgdol (lov, and the outer fringe cfrw, which does not move with
       pre_layout at rfmode 0), junction cjs/cjd.
magic  each committed device cell of layout/ring3/ (the kit generator's fingers, no gate bar)
       extracted alone with the kit magicrc (C only, cthresh 0, `setarch -R`): every capacitance
       between gate, source/drain and substrate, per finger.
hand   one finger's gate-to-contact and gate-to-metal1 capacitance counted from the drawn
       geometry (contact array read from build/layout/ring3.gds) and the kit's stack (the
       kit's ITF file: poly 0.16 um, nitride liner k 6.5, oxide k 4.1, metal1 bottom 1.04 um).
kpex   the second extractor's (klayout-pex, own venv build/prelayout/kpex-venv) phase-node
       capacitances against Magic's, if its run folder exists (the run itself: see KPEX_CMD).
ring   ringvco.ringbench.sim on three copies of the flow's build/pex/ring3_rc.spice (which since
       the decision is `pl0c`: pre_layout=0 plus the gate-to-contact capacitors of
       ringvco.pex.gate_contact_ff): `pl1` (those capacitors dropped, the model default
       pre_layout=1, Magic's netlist as before), `pl0` (the capacitors dropped) and `pl0c`.

Cores: run under `taskset -c 6,7` with JOBS=2 on the shared machine.
"""
from __future__ import annotations

import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

from . import corners as C
from . import env
from .layout import magic_cmd
from .ngspice import CONTROL_HEAD, run_many
from .paths import BUILD, ROOT

OUT = BUILD / "prelayout"
VIEWS = ROOT / "layout" / "ring3"
PEX_NET = BUILD / "pex" / "ring3_rc.spice"

# device classes of ring3 (ringvco.design.CORE3): kind, finger W, L, committed device cell,
# per phase node: gate fingers and drain finger-edges hanging on it (stage3: main and ff have 2
# fingers with the drain in the middle, the latch 1 finger; the tail's gate is vbp, its drain vr)
CLASSES = {
    "tail_p": dict(kind="p", w=8.0, l=0.5, cell="sg13_lv_pmos_w8_l0p5_nf12_bot", gates=0, drains=0),
    "main_n": dict(kind="n", w=1.25, l=0.13, cell="sg13_lv_nmos_w1p25_l0p13_nf2_nog", gates=2, drains=2),
    "main_p": dict(kind="p", w=1.9, l=0.13, cell="sg13_lv_pmos_w1p9_l0p13_nf2_nog", gates=2, drains=2),
    "ff_n": dict(kind="n", w=1.44, l=0.15, cell="sg13_lv_nmos_w1p44_l0p15_nf2_nog", gates=2, drains=2),
    "ff_p": dict(kind="p", w=2.19, l=0.15, cell="sg13_lv_pmos_w2p19_l0p15_nf2_nog", gates=2, drains=2),
    "latch_n": dict(kind="n", w=0.87, l=0.15, cell="sg13_lv_nmos_w0p87_l0p15_nf1_nog", gates=1, drains=1),
    "latch_p": dict(kind="p", w=1.32, l=0.15, cell="sg13_lv_pmos_w1p32_l0p15_nf1_nog", gates=1, drains=1),
}
QTY = ("cgg", "cgsol", "cgdol", "cgs", "cgd", "cgb", "cjs", "cjd")
NV = 13                      # gate points 0..vdd


def _save(name: str, data) -> Path:
    OUT.mkdir(parents=True, exist_ok=True)
    p = OUT / f"{name}.json"
    p.write_text(json.dumps(data, indent=1))
    print(f"wrote {p}", file=sys.stderr)
    return p


def _stamp() -> dict:
    return dict(date=time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
                command="taskset -c 6,7 env JOBS=2 .venv/bin/python -m ringvco.prelayout")


# ---------------------------------------------------------------- model: what pre_layout=1 adds
def model_deck(c: C.Corner, cls: dict, pl: int) -> str:
    n = cls["kind"] == "n"
    mod = "sg13_lv_nmos" if n else "sg13_lv_pmos"
    rail = 0.0 if n else c.vdd
    vecs = " ".join(f"$&@n.xd.n{mod}[{q}]" for q in QTY)
    return f"""* pre_layout study: one finger {mod} w={cls['w']}u l={cls['l']}u ng=1 pre_layout={pl}
{c.lib_lines()}
VS s 0 {rail:g}
VD d 0 {c.vdd / 2:g}
VG g 0 0
XD d g s s {mod} w={cls['w']}u l={cls['l']}u ng=1 pre_layout={pl}
.control
{CONTROL_HEAD}
let k = 0
while k < {NV}
  let vg = k * {c.vdd:g} / {NV - 1}
  alter vg dc = $&vg
  op
  echo ROW $&vg {vecs}
  let k = k + 1
end
.endc
.end
"""


def model(corners=("tt", "ss", "ff")) -> dict:
    cs = C.load()
    jobs = [(model_deck(cs[c], cls, pl), f"prelayout_model_{c}_{k}_pl{pl}", ())
            for c in corners for k, cls in CLASSES.items() for pl in (1, 0)]
    dirs = run_many(jobs, label="prelayout model")
    res = dict(_stamp(), bias="source and bulk at the rail, drain at vdd/2, gate swept 0..vdd "
               f"in {NV} points; 'mid' = gate at vdd/2, 'avg' = mean over the sweep (a full swing)",
               corners={})
    for c in corners:
        rc = res["corners"][c] = {}
        for k, cls in CLASSES.items():
            per = {}
            for pl in (1, 0):
                log = (dirs[f"prelayout_model_{c}_{k}_pl{pl}"] / "ngspice.log").read_text()
                rows = [[float(x) for x in l.split()[1:]] for l in log.splitlines() if l.startswith("ROW ")]
                if len(rows) != NV:
                    raise RuntimeError(f"{c} {k} pl{pl}: {len(rows)} op points in the log, {NV} expected")
                vg = [r[0] for r in rows]
                q = {name: [r[1 + i] for r in rows] for i, name in enumerate(QTY)}
                mid = min(range(NV), key=lambda i: abs(vg[i] - cs[c].vdd / 2))
                per[pl] = {name: dict(mid=q[name][mid], avg=sum(q[name]) / NV) for name in QTY}
            d = {}
            for at in ("mid", "avg"):
                intr = per[1]["cgg"][at] - per[0]["cgg"][at]
                ov = (per[1]["cgsol"][at] - per[0]["cgsol"][at]) + (per[1]["cgdol"][at] - per[0]["cgdol"][at])
                d[at] = dict(intrinsic_fF=intr * 1e15, overlap_fF=ov * 1e15, total_fF=(intr + ov) * 1e15,
                             intrinsic_fF_um=intr * 1e15 / cls["w"], overlap_fF_um=ov * 1e15 / cls["w"],
                             total_fF_um=(intr + ov) * 1e15 / cls["w"],
                             drain_overlap_fF=(per[1]["cgdol"][at] - per[0]["cgdol"][at]) * 1e15,
                             gate_total_pl1_fF=(per[1]["cgg"][at] + per[1]["cgsol"][at] + per[1]["cgdol"][at]) * 1e15,
                             gate_total_pl0_fF=(per[0]["cgg"][at] + per[0]["cgsol"][at] + per[0]["cgdol"][at]) * 1e15,
                             junction_change_fF=((per[1]["cjs"][at] + per[1]["cjd"][at])
                                                 - (per[0]["cjs"][at] + per[0]["cjd"][at])) * 1e15)
            rc[k] = dict(w=cls["w"], l=cls["l"], delta=d,
                         pl1={n: v for n, v in per[1].items()}, pl0={n: v for n, v in per[0].items()})
        # per phase node: the gate fingers and drain edges of stage3 on one output
        node = {}
        for at in ("mid", "avg"):
            g = sum(CLASSES[k]["gates"] * rc[k]["delta"][at]["total_fF"] for k in CLASSES)
            dr = sum(CLASSES[k]["drains"] * rc[k]["delta"][at]["drain_overlap_fF"] for k in CLASSES)
            node[at] = dict(gates_fF=g, drains_fF=dr)
        rc["phase_node"] = node
    _save("model", res)
    return res


# ---------------------------------------------------------------- magic: one device alone
MAGIC_ONE = """\
load {cell}
select top cell
extract path .
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {cell}_c.spice
quit -noprompt
"""


def _val(s: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", s)
    return float(m.group(1)) * {"": 1, "f": 1e-15, "a": 1e-18, "p": 1e-12}[m.group(2).lower()[:1]]


def magic() -> dict:
    d = OUT / "magic"
    d.mkdir(parents=True, exist_ok=True)
    res = dict(_stamp(), note="each committed device cell extracted alone (kit magicrc, C only, "
               "cthresh 0); caps summed by terminal class (g gate, sd source/drain, sub the device's "
               "bulk node: the substrate for nmos, the n-well for pmos; other: the p-substrate "
               "around a pmos cell), per finger = total / fingers", cells={})
    for k, cls in CLASSES.items():
        cell = cls["cell"]
        (d / f"{cell}.mag").write_text((VIEWS / f"{cell}.mag").read_text())
        (d / f"{k}.tcl").write_text(MAGIC_ONE.format(cell=cell))
        p = subprocess.run(magic_cmd(d / f"{k}.tcl"), cwd=d, capture_output=True, text=True,
                           env=env.sim_env())
        net = d / f"{cell}_c.spice"
        if p.returncode != 0 or not net.is_file():
            raise RuntimeError(f"magic on {cell} failed: {p.stderr[-500:]}")
        gates, sd, sub, nf = set(), set(), set(), 0
        caps = []
        for line in net.read_text().splitlines():
            t = line.split()
            if t and t[0].startswith("X"):
                nf += 1
                sd.update((t[1], t[3])); gates.add(t[2]); sub.add(t[4])
            elif t and t[0].startswith("C"):
                caps.append((t[1], t[2], _val(t[3])))

        def cls_of(n):
            return "g" if n in gates else "sd" if n in sd else "sub" if n in sub or n in ("0", "VSUBS") else "other"
        tot: dict[str, float] = {}
        for a, b, v in caps:
            key = "-".join(sorted((cls_of(a), cls_of(b))))
            tot[key] = tot.get(key, 0.0) + v
        res["cells"][k] = dict(cell=cell, fingers=nf, w=cls["w"],
                               caps_aF={kk: v * 1e18 for kk, v in sorted(tot.items())},
                               per_finger_aF={kk: v * 1e18 / nf for kk, v in sorted(tot.items())},
                               g_sd_per_side_aF_um=tot.get("g-sd", 0.0) * 1e18 / nf / 2 / cls["w"],
                               lines=[l for l in net.read_text().splitlines() if l[:1] in "XC"])
    _save("magic", res)
    return res


# ---------------------------------------------------------------- hand count
# one place: the stack and the constant are the product's (ringvco.pex, which adds the hand count
# to every extracted netlist); this study prints the same count class by class
from .pex import EPS0_FF_UM as EPS0, GC_STACK as STACK  # noqa: E402
# from the kit's ITF file (libs.tech/parasitics/itf: GatPoly 0.160 um, nitride k 6.5, oxides
# k 4.1, ContIntActiv area 0.0256 um^2 = 0.16 um square) and the second extractor's kit stack
# (contact height 1.04 um, metal1 at z 1.04); contact-to-gate 0.11 um and the metal1 edge
# 0.06 um from the gate as the kit generator draws them (layout/ring3/*.mag, ring3.gds)


def contacts_per_column() -> dict:
    """Contacts per source/drain column of each device cell, from build/layout/ring3.gds (the
    .mag views draw a contact bar; the GDS has the square array).  Read with the klayout
    module of the kpex venv when present, else from the array rule (pitch 0.34 um)."""
    py = OUT / "kpex-venv" / "bin" / "python"
    gds = BUILD / "layout" / "ring3.gds"
    if py.is_file() and gds.is_file():
        code = ("import json,klayout.db as db\nly=db.Layout();ly.read(%r)\nc6=ly.layer(6,0)\nout={}\n"
                "for c in ly.each_cell():\n"
                "  if c.name.startswith('sg13_lv'):\n"
                "    xs={}\n"
                "    for s in c.shapes(c6).each():\n"
                "      b=s.box; xs[b.left]=xs.get(b.left,0)+1\n"
                "    out[c.name]=sorted(xs.values())\n"
                "print(json.dumps(out))\n") % str(gds)
        p = subprocess.run([str(py), "-c", code], capture_output=True, text=True)
        if p.returncode == 0:
            return json.loads(p.stdout)
    return {}


def hand() -> dict:
    s = STACK
    s_gc = s["s_gate_cont"]
    # series liner + oxide between gate sidewall and contact
    k_eff = s_gc / (s["t_liner"] / s["k_liner"] + (s_gc - s["t_liner"]) / s["k_ox"])
    per_col = contacts_per_column()
    res = dict(_stamp(), stack=s, k_eff_gate_contact=k_eff, method=(
        "per contact facing the gate: parallel plate gate sidewall (h_poly) to contact sidewall at "
        "s_gate_cont, width = contact + s_gate_cont (half a gap of fringe each side), k_eff of the "
        "nitride liner and oxide in series; plus the fringe from the gate's top half (L/2) to the "
        "contact above the gate, (2 k_ox eps0 / pi) ln(1 + (L/2)/s); plus the gate top to the "
        "metal1 bottom over the contact column, (2 k_ox eps0 / pi) ln(1 + (L/2)/d), d = z_m1 - h_poly"),
        classes={})
    for k, cls in CLASSES.items():
        n_c = None
        cols = per_col.get(cls["cell"])
        if cols:
            n_c = max(cols)
        if not n_c:
            n_c = int((cls["w"] - 2 * s["cont_end"] - s["cont"]) / (s["cont"] + s["cont_space"])) + 1
        weff = s["cont"] + s_gc
        plate = k_eff * EPS0 * s["h_poly"] / s_gc * weff           # fF per contact
        top = 2 * s["k_ox"] * EPS0 / math.pi * math.log(1 + cls["l"] / 2 / s_gc) * weff
        col_len = cls["w"] - 2 * s["cont_end"]                                   # contact column (0.07 um in)
        m1 = 2 * s["k_ox"] * EPS0 / math.pi * math.log(1 + cls["l"] / 2 / (s["z_m1"] - s["h_poly"])) * col_len
        side = n_c * (plate + top) + m1
        res["classes"][k] = dict(w=cls["w"], l=cls["l"], contacts_per_column=n_c,
                                 per_contact_plate_aF=plate * 1e3, per_contact_top_aF=top * 1e3,
                                 m1_aF=m1 * 1e3, per_side_aF=side * 1e3,
                                 per_side_fF_um=side / cls["w"], per_finger_both_sides_aF=2 * side * 1e3)
    _save("hand", res)
    return res


# ---------------------------------------------------------------- kpex: second extractor
KPEX_DIR = OUT / "kpex"
KPEX_CMD = ("cd build/prelayout/kpex && PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk taskset -c 6,7 "
            "../kpex-venv/bin/kpex extract --pdk ihp-sg13g2 --gds ring3.gds --cell ring3 --2.5D "
            "--threads 2 --out-dir out25d --tool-version-checks warn")


KPEX_ONE_CMD = ("cd build/prelayout/kpex && (cell sg13_lv_nmos_w1p25_l0p13_nf2_nog copied alone out of "
                "build/layout/ring3.gds) PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk taskset -c 6,7 ../kpex-venv/bin/kpex "
                "extract --pdk ihp-sg13g2 --gds <cell>.gds --cell <cell> --2.5D --magic --magicrc "
                "/opt/pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc --magic-cthresh 0 --threads 2 "
                "--out-dir one --tool-version-checks warn")


ONE_CELL = "sg13_lv_nmos_w1p25_l0p13_nf2_nog"


def kpex_run() -> None:
    """Run the second extractor (when its venv exists and its outputs do not): ring3 with the
    2.5D engine, and the main NMOS cell alone (copied out of ring3.gds) with 2.5D and Magic."""
    kp = OUT / "kpex-venv" / "bin" / "kpex"
    if not kp.is_file():
        print(f"no {kp}: make it with <python 3.12> -m venv build/prelayout/kpex-venv and "
              "pip install klayout-pex into it", file=sys.stderr)
        return
    KPEX_DIR.mkdir(parents=True, exist_ok=True)
    (KPEX_DIR / "ring3.gds").write_bytes((BUILD / "layout" / "ring3.gds").read_bytes())
    py = OUT / "kpex-venv" / "bin" / "python"
    subprocess.run([str(py), "-c", (
        "import klayout.db as db\nly=db.Layout();ly.read('ring3.gds')\n"
        f"o=db.Layout();o.dbu=ly.dbu;t=o.create_cell('{ONE_CELL}');t.copy_tree(ly.cell('{ONE_CELL}'))\n"
        f"o.write('{ONE_CELL}.gds')\n")], cwd=KPEX_DIR, check=True)
    envs = dict(env.sim_env(), PDK="ihp-sg13g2", PDK_ROOT=str(env.pdk_root()))
    base = [str(kp.resolve()), "extract", "--pdk", "ihp-sg13g2", "--threads", "2", "--tool-version-checks", "warn"]
    if not list(KPEX_DIR.glob("out25d/*/*_k25d_pex_netlist.spice")):
        subprocess.run(base + ["--gds", "ring3.gds", "--cell", "ring3", "--2.5D", "--out-dir", "out25d"],
                       cwd=KPEX_DIR, env=envs, check=True, capture_output=True)
    if not list(KPEX_DIR.glob("one/*/*_k25d_pex_netlist.spice")):
        subprocess.run(base + ["--gds", f"{ONE_CELL}.gds", "--cell", ONE_CELL, "--2.5D", "--magic",
                               "--magicrc", str(env.kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"),
                               "--magic-cthresh", "0", "--out-dir", "one"],
                       cwd=KPEX_DIR, env=envs, check=True, capture_output=True)


def kpex() -> dict:
    """Phase-node capacitances of the second extractor's 2.5D run (CC mode) against Magic's
    (build/pex/ring_caps_ring3.json: C-only; phase_caps_rc_ring3.json: RC netlist)."""
    kpex_run()
    res = dict(_stamp(), command=KPEX_CMD)
    nets = sorted(KPEX_DIR.glob("out25d/**/*.cir")) + sorted(KPEX_DIR.glob("out25d/**/*.spice"))
    nets = [n for n in nets if "pex" in n.name.lower() or "2.5D" in str(n)]
    if not nets:
        res["outcome"] = "no 2.5D netlist found under build/prelayout/kpex/out25d"
        _save("kpex", res)
        return res
    net = nets[0]
    res["netlist"] = str(net.relative_to(ROOT))
    tot: dict[str, float] = {}
    pair: dict[tuple, float] = {}
    for line in net.read_text().splitlines():
        t = line.split()
        if t and t[0][:1] in "Cc" and len(t) >= 4:
            try:
                v = _val(t[3])
            except (AttributeError, KeyError):
                continue
            a, b = t[1], t[2]
            for x in (a, b):
                tot[x] = tot.get(x, 0.0) + v
            pair[tuple(sorted((a, b)))] = pair.get(tuple(sorted((a, b))), 0.0) + v
    ph = [f"{x}{i}" for x in "pn" for i in range(1, 5)]
    magic_c = json.loads((BUILD / "pex" / "ring_caps_ring3.json").read_text())["fF"]
    magic_rc = json.loads((BUILD / "pex" / "phase_caps_rc_ring3.json").read_text())["fF"]
    res["phase_fF"] = {p: dict(kpex=tot.get(p, 0.0) * 1e15, magic_c_only=magic_c[p]["total"],
                               magic_rc=magic_rc[p]) for p in ph}
    res["all_nets_fF"] = {k: v * 1e15 for k, v in sorted(tot.items())}
    # one device alone (the main NMOS cell, copied out of ring3.gds): 2.5D and its Magic engine
    res["one_device_command"] = KPEX_ONE_CMD
    one = {}
    for f in sorted(KPEX_DIR.glob("one/*/*_k25d_pex_netlist.spice")) + sorted(KPEX_DIR.glob("one/*/magic_CC/*.pex.spice")):
        one[str(f.relative_to(KPEX_DIR))] = [l for l in f.read_text().splitlines() if l[:1] in "XCc+"]
    res["one_device"] = one
    _save("kpex", res)
    return res


# ---------------------------------------------------------------- ring: the two settings
def variant_netlist(dst: Path, variant: str) -> tuple[Path, int]:
    """A copy of the flow's extracted ring (build/pex/ring3_rc.spice: pre_layout=0 plus the
    gate-to-contact capacitors of ringvco.pex) as one of the three settings: `pl0c` unchanged,
    `pl0` without the gate-to-contact capacitors, `pl1` without them and at the model default
    pre_layout=1 (Magic's netlist as it was before the decision)."""
    if variant not in ("pl1", "pl0", "pl0c"):
        raise ValueError(f"variant {variant!r}: pl1, pl0 or pl0c")
    from .pex import GC_PREFIX
    out, n = [], 0
    for line in PEX_NET.read_text().splitlines():
        t = line.split()
        if variant != "pl0c" and t and t[0].startswith(GC_PREFIX):
            continue
        if t and t[0][:1] in "Xx" and len(t) > 5 and t[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            if "pre_layout=0" not in t:
                raise RuntimeError(f"{PEX_NET}: device without pre_layout=0 (not the flow's netlist): {line}")
            n += 1
            if variant == "pl1":
                line = line.replace(" pre_layout=0", "")
        out.append(line)
    dst.write_text("\n".join(out) + "\n")
    return dst, n


def ring(variants=("pl1", "pl0", "pl0c"), corners=("tt", "ss", "ff")) -> dict:
    from . import ringbench
    OUT.mkdir(parents=True, exist_ok=True)
    res = dict(_stamp(), corners=list(corners), variants={})
    for v in variants:
        dut, n = variant_netlist(OUT / f"ring3_rc_{v}.spice", v)
        rows, det = ringbench.sim(dut_kind="pex", corners=corners, dut=dut.resolve(), tag=f"_{v}", write=False)
        res["variants"][v] = dict(netlist=str(dut.relative_to(ROOT)), devices=n,
                                  rows={f"{r[0]}_{r[1]}": r[3] for r in rows},
                                  vbp_c={c: det[c]["op"][-1]["vbp"] for c in corners if det[c].get("centred")},
                                  sweep_f_GHz={c: [(p["vbp"], round(p.get("f", float("nan")) / 1e9, 4))
                                                   for p in det[c]["sweep"]] for c in corners})
        _save("ring", res)
    return res


def main(argv=None) -> int:
    what = (argv if argv is not None else sys.argv[1:]) or ["model", "magic", "hand", "kpex", "ring"]
    for w in what:
        {"model": model, "magic": magic, "hand": hand, "kpex": kpex, "ring": ring}[w]()
    return 0


if __name__ == "__main__":
    sys.exit(main())
