"""Deliberate test bugs in GDS layouts, made on copies with klayout.db at test time.

A GDS file has no comment line: the header (DELIBERATE TEST BUG or TEST CONTROL, and what
changes) is written as the copy's GDS library name (LIBNAME record).  apply=False makes the
same copy the same way (read and written by the same KLayout, the same cells, the fault site
located) and adds nothing: a test control.

  metal1_square  a small Metal1 (8/0) square, alone, in the top cell
"""
from __future__ import annotations

from pathlib import Path

from . import netlist as _n

METAL1 = (8, 0)


class FaultError(RuntimeError):
    pass


def libname(what: str, apply: bool) -> str:
    """The copy's header (the netlist makers' first line, without the comment character)."""
    return _n.header(what, apply, comment="").strip()


def read_libname(gds: Path) -> str:
    """The GDS library name of `gds` (where the makers put their header)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    return str(ly.meta_info_value("libname"))


def metal1_square(src: Path, dst: Path, cell: str, x: float = 0.3, y: float = 0.3,
                  size: float = 0.10, clear: float = 0.5, apply: bool = True) -> tuple[Path, str]:
    """A `size` um Metal1 square with its lower left corner at (x, y) um in `cell`; no Metal1
    of the layout (any level of the hierarchy) may lie within `clear` um of it, so the square
    stands alone (below the minimum width and area when size < 0.16 um).  Returns (dst, what)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(cell)
    if top is None:
        raise FaultError(f"{src}: no cell {cell}")
    layer = ly.layer(*METAL1)
    box = db.DBox(x, y, x + size, y + size)
    near = db.Region(top.begin_shapes_rec(layer)) & db.Region(
        box.enlarged(clear, clear).to_itype(ly.dbu))
    if not near.is_empty():
        raise FaultError(f"{src}: Metal1 within {clear} um of ({x}, {y}) um in {cell}: "
                         f"the square would not stand alone")
    what = f"a {size:g} um Metal1 ({METAL1[0]}/{METAL1[1]}) square at ({x:g}, {y:g}) um in {cell}"
    if apply:
        top.shapes(layer).insert(box)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_libname = libname(what, apply)
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst), opt)
    return dst, what
