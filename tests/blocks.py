"""Shared set-up of a laid-out block for the layout tests: build the schematic and the layout
and netlist it for LVS (the clean DRC/LVS/guard verdicts are the gates; the tests plant faults)."""
from ringvco.xschem import netlist


def build(tmp_path_factory, cell, write_schematic, build_layout):
    write_schematic()
    r = build_layout()
    r["netlist"] = netlist(cell, lvs=True)
    r["tmp"] = tmp_path_factory.mktemp(cell)
    r["cell"] = cell
    return r
