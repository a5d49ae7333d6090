"""Gate-level Verilog (Yosys / OpenROAD write_verilog) -> SPICE subcircuit of kit cell instances.

    python -m ringvco.glspice NETLIST.v OUT.spice [--top trimreg] [--name trimreg_gl]

The subcircuit instances the kit's sg13g2_stdcell SPICE subcircuits BY REFERENCE: the cell
definitions are not copied, the bench `.include`s the kit's own
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice. The pin order of each
instance is read from that file's `.subckt` lines; the cell's VDD/VSS go to the subcircuit's
`vdd`/`vss` ports (the flow's netlists carry no power pins).

Port order of the subcircuit: the module's ports in header order, buses MSB first, bus bits
named `<bus>_<bit>` (trim[3] -> trim_3), then vdd vss.

Handled: scalar and bus ports and wires, escaped identifiers, `assign a = b;` aliases (merged),
constants 1'b0/1'b1 (-> vss/vdd), cells without signal pins (fillers, decaps, tap cells of a
routed netlist), an output left open (a clock tree's dummy load; pin directions from the kit's
liberty). Anything else (a cell the kit's SPICE file does not define, a pin the cell does not
have, an unconnected input, two module ports shorted by an assign, a whole bus on a pin)
raises GLSpiceError naming it: nothing is silently dropped.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from . import env

POWER = {"VDD": "vdd", "VSS": "vss"}


class GLSpiceError(RuntimeError):
    pass


def kit_spice() -> Path:
    return env.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def kit_cells(path: Path | None = None) -> dict[str, list[str]]:
    """{cell: [pins in .subckt order]} from the kit's stdcell SPICE file."""
    path = path or kit_spice()
    if not path.is_file():
        raise GLSpiceError(f"kit stdcell SPICE file {path} missing (PDK_ROOT={env.pdk_root()})")
    cells = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", path.read_text(), re.M | re.I):
        cells[m.group(1)] = m.group(2).split()
    if not cells:
        raise GLSpiceError(f"{path}: no .subckt found")
    return cells


def kit_outputs(lib: Path | None = None) -> dict[str, set[str]]:
    """{cell: output pins} from the kit's liberty (pin directions; by reference)."""
    lib = lib or env.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    if not lib.is_file():
        raise GLSpiceError(f"kit stdcell liberty {lib} missing (pin directions are read from it)")
    out, cell, pin = {}, None, None
    for line in lib.read_text().splitlines():
        m = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
        if m:
            cell, pin = m.group(1), None
            out.setdefault(cell, set())
            continue
        m = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
        if m:
            pin = m.group(1)
            continue
        if cell and pin and re.match(r"\s*direction\s*:\s*\"?output", line):
            out[cell].add(pin)
    return out


def _strip_comments(s: str) -> str:
    s = re.sub(r"/\*.*?\*/", " ", s, flags=re.S)
    return re.sub(r"//[^\n]*", " ", s)


def _ident(tok: str) -> str:
    tok = tok.strip()
    if tok.startswith("\\"):
        tok = tok[1:]
    return tok


def spice_name(sig: str) -> str:
    """Verilog bit (name or name[3], possibly escaped) -> a SPICE-safe net name."""
    m = re.fullmatch(r"(.+?)\s*\[(\d+)\]", sig.strip())
    base, bit = (m.group(1), m.group(2)) if m else (sig.strip(), None)
    base = re.sub(r"[^A-Za-z0-9_]", "_", _ident(base))
    if base and base[0].isdigit():
        base = "n" + base
    return f"{base}_{bit}" if bit is not None else base


def _split_top(s: str, sep=",") -> list[str]:
    out, depth, cur = [], 0, ""
    for ch in s:
        if ch in "({":
            depth += 1
        elif ch in ")}":
            depth -= 1
        if ch == sep and depth == 0:
            out.append(cur)
            cur = ""
        else:
            cur += ch
    if cur.strip():
        out.append(cur)
    return out


def parse(vnet: Path, top: str) -> dict:
    """Ports (with widths and directions), instances [(cell, name, {pin: bit})], aliases."""
    src = _strip_comments(vnet.read_text())
    m = re.search(rf"\bmodule\s+\\?{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", src, re.S)
    if not m:
        raise GLSpiceError(f"{vnet}: module {top} not found")
    header = [_ident(p) for p in m.group(1).split(",") if p.strip()]
    body = m.group(2)
    widths, dirs = {}, {}
    stmts = [s.strip() for s in body.split(";") if s.strip()]
    insts, aliases = [], []
    for st in stmts:
        d = re.match(r"(input|output|inout|wire)\b\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", st, re.S)
        if d:
            for name in d.group(5).split(","):
                name = _ident(name)
                if not name:
                    continue
                if d.group(2):
                    widths[name] = (int(d.group(3)), int(d.group(4)))
                if d.group(1) != "wire":
                    dirs[name] = d.group(1)
            continue
        a = re.match(r"assign\s+(.+?)\s*=\s*(.+)$", st, re.S)
        if a:
            lhs, rhs = a.group(1).strip(), a.group(2).strip()
            if lhs.startswith("{") or rhs.startswith("{"):
                raise GLSpiceError(f"{vnet}: concatenation in assign not supported: {st[:80]}")
            aliases.append((lhs, rhs))
            continue
        c = re.match(r"(\\?\S+)\s+(\\?\S+)\s*\((.*)\)$", st, re.S)
        if c:
            pins = {}
            for conn in _split_top(c.group(3)):
                pm = re.match(r"\s*\.(\w+)\s*\((.*)\)\s*$", conn, re.S)
                if not pm:
                    raise GLSpiceError(f"{vnet}: positional or unparsable connection in "
                                       f"{c.group(2)}: {conn.strip()[:60]}")
                pins[pm.group(1)] = pm.group(2).strip()
            insts.append((_ident(c.group(1)), _ident(c.group(2)), pins))
            continue
        raise GLSpiceError(f"{vnet}: unsupported statement: {st[:80]}")
    for p in header:
        if p not in dirs:
            raise GLSpiceError(f"{vnet}: port {p} has no direction")
    return dict(header=header, widths=widths, dirs=dirs, insts=insts, aliases=aliases)


def _bits(name: str, widths: dict) -> list[str]:
    if name in widths:
        msb, lsb = widths[name]
        step = -1 if msb >= lsb else 1
        return [f"{name}[{i}]" for i in range(msb, lsb + step, step)]
    return [name]


def to_spice(vnet: Path, out: Path, top: str = "trimreg", name: str = "trimreg_gl",
             cells: dict | None = None) -> tuple[Path, list[str], dict]:
    """Write the subcircuit; returns (path, port list, {cell: count})."""
    cells = cells or kit_cells()
    outputs = kit_outputs()
    n = parse(vnet, top)
    ports = [b for p in n["header"] for b in _bits(p, n["widths"])]
    port_nets = [spice_name(b) for b in ports]

    def bit(expr: str) -> str:
        e = expr.strip()
        if re.fullmatch(r"1'[bh]0", e):
            return "vss"
        if re.fullmatch(r"1'[bh]1", e):
            return "vdd"
        if re.fullmatch(r"\d+'[bhd][0-9a-fA-FxXzZ_]+", e):
            raise GLSpiceError(f"{vnet}: multi-bit or x/z constant {e} on a single pin")
        core = re.sub(r"\s*\[\d+\]$", "", e)
        if _ident(core) in n["widths"] and not re.search(r"\[\d+\]\s*$", e):
            raise GLSpiceError(f"{vnet}: whole bus {e} on a single pin")
        return spice_name(e)

    # assign aliases: union-find, a module port (or a rail) names the merged net
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x

    fixed = set(port_nets) | {"vdd", "vss"}
    for lhs, rhs in n["aliases"]:
        a, b = find(bit(lhs)), find(bit(rhs))
        if a == b:
            continue
        if a in fixed and b in fixed:
            raise GLSpiceError(f"{vnet}: assign {lhs} = {rhs} shorts two ports/rails ({a}, {b})")
        if a in fixed:
            parent[b] = a
        else:
            parent[a] = b
    lines = [f"* {name}: gate-level netlist {vnet.name} (module {top}) as kit sg13g2_stdcell",
             f"* instances; the cells are .include'd from the kit, not copied here",
             f".subckt {name} {' '.join(port_nets)} vdd vss"]
    count = {}
    for cell, inst, pins in n["insts"]:
        if cell not in cells:
            raise GLSpiceError(f"{vnet}: cell {cell} ({inst}) is not in the kit's stdcell SPICE file")
        kpins = cells[cell]
        extra = [p for p in pins if p not in kpins]
        if extra:
            raise GLSpiceError(f"{vnet}: {inst} ({cell}) has pin(s) {extra} the kit cell lacks {kpins}")
        nodes = []
        for p in kpins:
            if p in POWER:
                nodes.append(POWER[p])
            elif p in pins and pins[p]:
                nodes.append(find(bit(pins[p])))
            elif p in outputs.get(cell, ()):
                # an output left open (a clock tree's dummy load cell): its own floating node
                nodes.append(f"nc_{spice_name(inst)}_{p}")
            else:
                raise GLSpiceError(f"{vnet}: {inst} ({cell}) input pin {p} unconnected")
        lines.append(f"X{spice_name(inst)} {' '.join(nodes)} {cell}")
        count[cell] = count.get(cell, 0) + 1
    # an output port merged into another net by an assign: tie it by name through the alias
    for pn in port_nets:
        if find(pn) != pn:
            raise GLSpiceError(f"{vnet}: port {pn} aliased to {find(pn)} (not supported)")
    lines.append(f".ends {name}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out, port_nets, count


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlist", type=Path)
    ap.add_argument("out", type=Path)
    ap.add_argument("--top", default="trimreg")
    ap.add_argument("--name", default="trimreg_gl")
    a = ap.parse_args(argv)
    p, ports, count = to_spice(a.netlist, a.out, a.top, a.name)
    print(f"{p}: ports {' '.join(ports)}; {sum(count.values())} cells "
          + ", ".join(f"{k} x{v}" for k, v in sorted(count.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
