"""Planted faults (deliberate test bugs), made by the tests on copies of the real netlists,
layouts and sources at test time; nothing here is part of the product.

Every maker writes a copy whose first line (a netlist or Verilog comment, or the GDS library
name) says that it is a deliberate test bug and what it changes.  Called with apply=False, a
maker makes the same copy the same way (same cell, subcircuit and file names, the fault site
located) but leaves the site unedited, and the first line says that it is a test control:
that copy must pass the gate that the test bug must fail.
  netlist.py        SPICE netlists (sizes, ports, one instance re-pointed, gates tied)
  verilog.py        the register's gate-level netlist (two flip-flop D inputs crossed)
  plant_layout.py   GDS copies, run in KLayout batch mode (layout.plant)
  gds.py            the register macro's GDS (a Metal1 square below the minimum width)
"""
