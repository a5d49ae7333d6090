# Core layout (issue 5): stage, ring, bias cells and vco_core

Status 2026-12-16 (after the core revision): every core cell has a generated layout: `stage`, `ring`, `vref`, `trimdac`,
`vtoi`, `repbias` and the whole `vco_core` (with a p+ guard ring). All are kit-DRC clean
(`--no_density`) and Magic-DRC clean. Every cell is LVS-clean against its xschem LVS netlist, with W, L and the finger count
(ng) of every device matching. A test keeps the DAC unit width `wu` on the kit
generator's 10 nm finger grid.

Core revision (design.py on main: ring L 0.13 -> 0.15, latch 0.25 at its own L `llatch` =
0.13 with widths from `design.latch_widths()` = 0.43/0.65 um, wsrc 104 -> 144 um, wref
26 -> 36 um, wu 2.48 -> 3.1 um): the generators read the new sizes unchanged except for
two wiring fixes the new sizes exposed. (1) The latch's narrow drain columns (0.43 um
device) were below the metal1 minimum area (M1.d) and the via1 end enclosure (V1.c1); a
short drain column is now extended away from the gate bar to the minimum area. (2) In
repbias (and so vco_core) the wider MREF fingers put two stubs of one net 0.24-0.27 um
apart, each with its own via2 (V2.b); stubs of one net closer than a via2 pitch now share
one via2 (their metal2 is bridged, as before).

The core's bounding box, guard ring included, is **7109 um2 (88.6 x 80.3 um)** with the ring's
phase bus over the stages ("ring, bus over the stages" below); 7838 um2
(88.8 x 88.3 um) with the shielded bus below the stages (`ADRO_RING_PLAN=row`), 7101 um2 before
the shields, docs/pex.md "Shielded phase bus"; 7255 um2 before the core revision. The
CORE_AREA limit is 3000 um2, so the core is **2.4x over it** (see "What does not work").

![stage](layout_stage.png)
![ring](layout_ring.png)

| vref | trimdac | vtoi | repbias |
|---|---|---|---|
| ![vref](layout_vref.png) | ![trimdac](layout_trimdac.png) | ![vtoi](layout_vtoi.png) | ![repbias](layout_repbias.png) |

![vco_core](layout_vco_core.png)

## Commands

```sh
make layout   # build/layout/<cell>.{tcl,mag,gds}  (no pictures: `make pictures` redraws docs/layout_<cell>.png)
make area     # CORE_AREA (KLayout bounding box of vco_core, guard ring included) -> build/results/layout.csv
make drc      # kit run_drc.py --no_density, per cell (JOBS cells at once), plus Magic drc(full); exit 1 on any violation
make lvs      # kit run_lvs.py --run_mode=deep vs xschem LVS netlist + finger-count check; exit 1 on mismatch
make guard-check   # vco_core, buf50, div4, amux: closed p+ guard ring, contacted, metal1, tied to vss
make buf-pex       # buf50: Magic RC extraction + bench at tt/ss/ff -> build/results/buf50_pex.csv, checked
.venv/bin/python -m pytest -q tests/test_layout_periphery.py   # buf50/div4 planted faults (the clean verdicts are the gates above)
.venv/bin/python -m pytest -q tests/test_layout_amux.py        # amux planted fault
.venv/bin/python -m ringvco.verify drc vtoi   # one cell only, outside the gates (make drc checks every cell of LAYOUT_CELLS, fixed in the Makefile)
.venv/bin/python -m ringvco.layout vtoi                          # one layout (add --png for its picture)
.venv/bin/python -m pytest -q tests/test_layout.py
```

`build/results/layout.csv` has the row `CORE_AREA,-,layout,<um2>`, in the same
`id,corner,source,value` form as `schematic.csv`. The spec row CORE_AREA lists the
sources `model pex`, not `layout`, so `ringvco.check` does not yet read this row. Adding
`layout` to the row's sources (and to `check.SOURCES`) is the spec owner's decision; the
spec table is frozen.

The kit scripts need `klayout`, `pandas` and `docopt` in `$PYTHON_EXE` (these machines set it).
Without it, `ringvco.verify` stops with an error that says so.

## How it is built

- `ringvco/layout.py` writes one Magic Tcl script per cell (`build/layout/<cell>.tcl`). The
  script sources the committed helper procs `layout/lib.tcl`, and Magic runs it with the
  kit's magicrc. Every transistor comes from the kit generator
  (`magic::gencell_makecell sg13g2::sg13_lv_nmos|pmos`, `guard 0 conn_gates 1`, no
  generator vias). No kit cell is copied into the repo.
- Each cell takes two Magic runs (resistors: kit `rhigh` generator, see the bias cells). The first generates each device variant once and saves it,
  so that Python can read back its geometry: contact columns, gate bar, active, well. The
  second run places the devices and draws the taps, wells, wiring and pin labels around
  that geometry. Sizes come only from `ringvco.design.CORE`. A check copy with L 0.13->0.15,
  lsrc 0.2->0.25 and latch 0.3->0.35 was generated and came out DRC, LVS and finger clean
  without any change to the layout code.
- Widths: the kit generator centres the gate, so it draws each finger width on a 10 nm grid.
  A width it cannot draw exactly stops the generator with an error. MSRC (now 144 um,
  ng=12) divides into 12 x 12 um and is one generator instance. A total that does not
  divide on the grid (the earlier 104 um: 8.6667 um per finger; today MC, 26 um / 3) is
  drawn as abutting generator instances, e.g. 4 x 8.67 + 4 x 8.66 + 4 x 8.67 = 104.00 um
  (`finger_split`). The wider fingers sit at both ends, so the device stays symmetric. This
  is needed because the kit LVS compares W strictly: 12 x 8.67 = 104.04 um failed.

### stage (10.2 x 25.6 um bounding box at the current sizes)

From bottom to top:
- vss rail (metal1 over a p-substrate tap strip).
- NMOS row.
- Channel, with metal3 input landing pads, then the `outn` track, then the `outp` track.
- PMOS row in the vr n-well.
- vr rail (metal1 over an n-well tap).
- A 1.9 um gap (NW.b1: 1.8 um between wells on different nets).
- MSRC in its own vdd n-well, with the vbp gate line below it and the vdd rail (over an
  n-well tap) above it.

The columns are mirror-symmetric about the centre line, left to right:
dummy | latch 5 | ff 3 | main 1 || main 2 | ff 4 | latch 6 | dummy. The mirror swaps
inp<->inn, skp<->skn and outn<->outp. Each column holds the NMOS and PMOS of one inverter,
and each transistor is one finger, as in the schematic (ng=1).

In each column:
- gate: a metal2 strap joins the N and P gate bars;
- drain: a metal2 strap runs from N drain to P drain (a drain column shorter than the
  metal1 minimum area allows, as on the 0.43 um latch NMOS, is extended away from the gate);
- output: a via2 drops onto the `outn`/`outp` track;
- input: a metal3 pad (input ports).

Pins are labelled with the schematic port names: inp inn skp skn on metal3 pads, outp outn
on metal3 tracks, vbp vr vdd vss on the metal1 rails. The rails run the full cell width, so
abutted stages connect.

### ring (4 stages abutted + MCR), floorplan `row`: bus below the stages

The phase routing is the same for every phase node (p1..p4, n1..n4):
- One metal3 track of the full ring width (40.32 um) in a bus below the stages. The bus has
  a vss shield track between every two phase tracks and beyond the outer ones, at a 0.8 um
  pitch (2026-12-16; it had been 8 adjacent tracks at 0.5 um). Every phase track therefore
  has a vss neighbour at 0.54 um on both sides. The extracted effect is in docs/pex.md,
  "Shielded phase bus": the 3.7 deg deterministic phase error is gone.
- Three metal4 drops, one each to the source stage output, the next stage's inp/inn and
  the skp/skn of the stage after that. Every drop is 17.62 um and runs from the lowest bus
  track to the top of the stage channel.
- Two via3 per drop.

`make lvs` and `tests/test_layout.py` measure this from the GDS (`layout/phase_routing.py`:
track length and width, drop lengths, vias per drop, metal3 gaps, and whether each
neighbouring track is a shield); they do not just assume it. `tests/test_layout.py` plants
the unshielded bus and the check fails. MCR (10/5 um) sits right of stage 4: gate to the vr rail (metal2), drain, source and bulk
to the vss rail, whose substrate tap continues under it.

### ring, bus over the stages (`RING_PLAN = "over"`, 2026-12-16)

`ringvco/layout.py` draws the ring in one of two floorplans, chosen by `RING_PLAN`
(environment `ADRO_RING_PLAN=over|row`; `build_ring(plan=...)`): `row` is the bus below the
stages described above; `over` puts the phase bus on top of the same four abutted stages.
Same stage cell, same MCR, same ports. Per phase node, identical for all eight:

- One metal5 track, 34.22 um long (the longest pin span of a node, n3, plus 0.3 um at each
  end; each track starts 0.3 um left of its node's leftmost pin). The tracks sit in two
  halves mirrored about the middle of the stage's pin row (y = 1.04 um): p1, p4, n1, n4
  above it, p2, p3, n2, n3 below it. All 70 half assignments were extracted (ring alone,
  C-only, full-length tracks, straps at the stage boundaries): total spread 2.0-5.0 %,
  effective spread 1.9-8.7 %, mean effective 23.9-25.1 fF. This one had the second-lowest
  effective spread (2.0 %) and the lowest mean (24.6 fF) of the five best.
- A metal5 vss shield between every two tracks, beyond the outer ones and along the middle
  line, at a 1.2 um track-to-shield pitch (0.94 um gaps). Every track has vss on both sides
  at the same gap; no phase track has a phase neighbour.
- Three metal4 drops (source stage output, next stage's inp/inn, the skp/skn of the stage
  after), each 9.2 um (17.62 um in `row`), from the pin row to the outermost track of the
  node's half. One via3 at the stage pin, one via4 at the track.
- The shields are tied to the vss rail by metal4 straps at x = i W - 0.8 um (i = 1..4; a
  via stack to the metal1 rail at each). The strap position trims a p/n imbalance of the
  stage cell: its outn track lies beside the input-pad row, so n nodes carry 0.37 fF more
  than p nodes inside the stages; straps 1.3 um right of each outp drop give the p nodes the
  difference back (C-only spread 2.4 % with straps at the stage boundaries, 1.4 % here).

Size: the bus spans y = -8.7 ... 10.8 um over and just below the stages (20 x 41 um), instead
of a 14.7 um bus below them. The vco_core floorplan is unchanged; its bounding box shrinks
from 88.8 x 88.3 to 88.6 x 80.3 um (CORE_AREA 7838 -> 7109 um2, limit 3000).

The matched-routing check (`layout/phase_routing.py`) measures the metal5 tracks and via4
the same way as the metal3 ones (track length and width, drop lengths, vias per drop: now
via3 + via4, track-layer gaps above and below, shield or phase neighbour), and requires the
same as before: one signature for all 8 nodes and a shield on both sides of every track.
`tests/test_layout.py` runs it on both floorplans and plants an unshielded bus in each (in
`over`: the four tracks of a half side by side); both faults fail the check.

Why not the 2 x 2 ring. With stages 1-2 above and 4-3 mirrored below a central channel,
every node has pins in both rows (two in one row, one in the other: 2+1 for p1, p4, n1, n4,
1+2 for the others). Equal drops then need full-span drops, and the drops of the upper and
lower stages land at the same x (the stage's pin x set is mirror symmetric), so they collide
or run side by side at 0.27 um across the whole bus; the bus needs 8 tracks + 9 shields
either way, so the drops would stay about 18 um long. Estimated gain 3-4 fF, for a harder
matching problem. The bus over the stages keeps the one-row pin set (no two pins share an x)
and halves the drop length.

### stage: pending design keys `nsplit` and `llatch`

`stage_plan()` follows two keys if `ringvco.design.CORE` has them; design.py on main
has `llatch` (0.13, against the ring's L = 0.15), not yet `nsplit`. With `nsplit`, the main and
feed-forward inverters become nsplit parallel single-finger columns of W/nsplit each,
named 1_1, 1_2, and so on. The widths are split on the generator grid, as finger_split
does. The input pads of one input are joined in metal3. With `llatch`, the latch gets
L = llatch and the widths of `design.latch_widths()`: W scaled by llatch/L, so W/L stays
at the latch ratio, rounded to the 10 nm grid. Without the keys,
or with nsplit=1 and llatch=L, the stage is unchanged.

This is assumed, not checked against a schematic: main's cells.py does not split yet. The
test builds a check copy (nsplit=2, llatch=0.26) and checks it with LVS and the finger
check. The reference is the current stage netlist, rewritten the same way: MN1 becomes
MN1_1 and MN1_2 at W/2, and the latch gets L=0.26 and the widths `latch_widths()` gives
for it (0.87/1.3 um). If `cells.stage()` is split
differently, for example each split device at full W, `split()` in `stage_plan` needs
the same change.

The latch W is rounded to the 10 nm grid by `latch_widths()` (schematic and layout use the
same rounded value), so any llatch is drawable.

### Revision 3 ring: stage3 and ring3 (`ringvco/r3layout.py`, issue 14, 2026-12-17)

`make layout` builds them with the other cells; `make ring-views` copies their text views to
`layout/ring3/` (committed: stage3.mag, ring3.mag and the seven kit-generated device cells
they use, each named from its parameters, e.g. `sg13_lv_pmos_w8_l0p5_nf12_bot`, with every
timestamp 0). A rebuild writes the same bytes; tests/test_ring3.py checks it.

- **stage3 (13.45 x 16.66 um).**
  - Bottom to top: vss rail over a p-tap, the NMOS row, a 1.0 um gate channel, the PMOS row,
    the stage's own rail vr, the vbp rail (the tail's gate bar), the 12-finger tail, and the vdd
    rail over an n-tap.
  - One n-well holds the PMOS row and the tail: every PMOS bulk is at vdd.
  - Device columns: ff3 | main1 | latch5 | latch6 | main2 | ff4, mirror symmetric.
  - The kit generator draws each device without gate contacts (`topc 0 botc 0`). This module
    draws one poly line per finger from the NMOS to the PMOS, the bar joining a device's
    fingers, and its one poly contact in the gate channel.
  - The drain contact column continues in metal1 through the channel.
  - Each output has one metal2 wire over its device row (outn over the NMOS row, outp over the
    PMOS row, 1.7 um apart). The latch gates jog to the other wire in metal2.
  - Input pins are metal1/metal2/metal3 pads on the poly contacts. Output pins are a via2 and a
    metal3 pad at the latch drains.
  - Dummy poly lines (no diffusion) sit at both row ends.
  - vr stops 0.5 um short of the cell edges, so abutted stages keep separate rails.
- **ring3 (30.25 x 33.32 um, 1008 um2).**
  - Stages 1 2 sit on top; 4 3 below, flipped about the outer edge of the vss rail so that the
    two rows' rails abut. A diffusion strip joins their taps.
  - The bottom row is shifted 2.95 um to the right, so no two pins of the rows share an x; the
    builder refuses a layout where two drops would be closer than 0.45 um.
  - The 8 phase tracks (metal5) run over the centre band at a 1.1 um pitch, each 23.6 um long
    (the longest pin span), in the order p3 p2 p1 n4 n3 n2 n1 p4 from the bottom. Neighbours
    are 45 deg apart.
  - A vss shield lies beyond each end track, 2.85 um gap: one 45-deg neighbour's load by
    Magic's metal5 sidewall coefficient.
  - The metal4 drops run from each pin to its track. The drops of each node are padded to one
    total length.
  - Three metal4 shield straps with via stacks go down to the shared vss rail.
  - vbp: the two rows' rails are joined in metal2 at the left edge; vdd likewise at the right.
  - Port labels vr1..vr4 sit on each stage's rail.
- **Checks.** Magic DRC (drc(full)) and the kit's KLayout deck (full, no density) are clean.
  `make drc lvs` check ring3 (stage3 inside it, hierarchically); stage3 alone is checked by
  tests/test_ring3.py with its planted poly spacing.
  KLayout LVS against the xschem netlist matches with sizes and finger counts (128 extracted
  devices: the kit deck and Magic see every finger as a device).
- **Extraction.** `make ring-pex` runs Magic RC (flattened) and C-only extractions. Node
  capacitances are in `docs/core_design.md`, "Revision 3: ring": 9.6 fF effective wiring per
  node, spread 3.7 % of the total.
- **Planted layout fault.** `tests/faults/plant_layout.py fault=halfdev` gives one stage
  instance its own stage3 copy. In that copy the tail cell's Activ (and the contacts on it)
  is cut to its lower half. `pex.extract_gds` extracts the planted GDS, and the phase check
  fails; the control (the same copy, uncut) passes it (tests/test_ring3.py). LVS is not this
  case's gate: the unedited copy fails LVS too ("Planted faults and their controls" below).

![stage3](layout_stage3.png)

### bias cells: vref, trimdac, vtoi, repbias (`ringvco/alayout.py`)

All four cells use one generator, `draw_cell`, and share one floorplan. From bottom to
top:

1. Resistor stack.
2. vss rail over a p-substrate tap.
3. Lower device row: NMOS, gate bars up.
4. Routing channel: one metal3 track per net, 0.6 um pitch.
5. Upper device row: gate bars down. It holds PMOS in one vdd n-well under a vdd rail
   with an n-well tap. In trimdac, which has no PMOS, it holds NMOS on a second vss rail,
   tied to the first with metal2.

Wiring rules, the same in every cell:
- A source/drain column on its row's rail net goes to the rail in metal1.
- Every other column gets a via1 at its channel end and a metal2 stub to its net's track.
- A gate gets a metal1 pad left of its device, a via1 and a stub. A gate joins its left
  neighbour's gate bar instead when both devices share size and gate net, as in the DAC
  unit rows.
- Where a lower-row stub and an upper-row stub of different nets would overlap at one x,
  the lower net's track goes below the upper net's track. The track order is a
  topological sort of these constraints; if the constraints form a cycle, the upper row
  is shifted until they do not.
- Stubs of one net closer than a metal2 space are bridged; if they are also closer than a
  via2 pitch (0.40 um), they share one via2 on the track.
- Internal nets are labelled (not as ports) so that the finger check can match them by
  name.

Resistors (kit `rhigh` generator):
- Each resistor is split into k equal series segments of at most 12 um, each on the 10 nm
  grid: RREF 2 x 8, RC 4 x 8.75, RD1 and RD2 2 x 10 each, RT 1 x 11.25 um.
- The segments are turned horizontal, one per row at 1.5 um pitch, and linked head to
  head in metal1. The kit LVS merges them in series, and they compare as one resistor of
  the schematic's L.
- Terminals reach their tracks through a via stack and a metal4 drop. A vss terminal's
  drop goes down the stack onto the vss rail.
- Dummies: a poly strip (the resistor width, no contacts, no rhigh marker) above and
  below each stack. It is not a device, so LVS does not see it. The segments are each
  other's neighbours.

Two fixes around the kit flow were needed:
- **rhigh layers**: Magic 8.3.629's GDS writer leaves out nSD (7/0) and EXTBLOCK (111/0)
  over kit rhigh cells, and in larger cells pSD (14/0) too. The kit LVS recognises rhigh
  as PolyRes AND EXTBLOCK AND pSD AND nSD AND SalBlock, so without them no resistor is
  extracted. `layout/fix_rhigh.py` adds the missing layers to every `rhigh_*` cell after
  the GDS write. Each is the resistor poly grown by 0.18 um, as the kit's cifout rules
  draw them. Kit DRC is clean with them.
- **rhigh in the LVS netlist**: the kit symbol's LVS line writes its value as an
  `expr_eng(...)` expression. The kit LVS reader cannot parse it and takes the
  expression as the device class, so no layout resistor matches.
  `ringvco.xschem.netlist(lvs=True)` replaces the expression with 0. The reader ignores
  a poly resistor's value and compares W and L.

Per cell, at the current sizes:
- **vref (26.8 x 28.2 um)**:
  - NMOS row: MS1, MS2, MR2, MR1, MND, then the compensation mirror as MNC1 x2, MNC2,
    MNC1 x2 (common centroid, 1:4).
  - PMOS row: MP1-MP3 side by side (same size, same orientation), then MS3.
  - Resistors: RREF, RC.
- **trimdac (42.0 x 21.3 um)**:
  - The 22 unit devices form two rows of 11, facing the channel. Lower row: `3B32B323B1B`;
    upper row: `01B323B23B3` (B = base leg, 0-3 = bit legs). The upper row is the point
    mirror of the lower one, so each leg's centroid is the array centre (2-D common
    centroid). The exception is the centre pair, which has to hold one base unit and the
    single LSB unit.
  - All units have the same orientation and a shared, joined gate bar (vbn). Gate-poly
    dummies sit at both ends of both unit rows.
  - MCAS and the b0-b2 switches follow the lower row; the eight b3 switches follow the
    upper row.
- **vtoi (19.2 x 36.7 um)**:
  - NMOS row: MNA, MNB (the mirror pair side by side), MT, MCC.
  - PMOS row: MPA, MTL, MPB, with the input pair on both sides of the tail.
  - Resistors: RD1, RD2 (divider, equal segments), RT.
- **repbias (16.8 x 35.6 um)**:
  - MREF is drawn as the ring sources' finger: 3 single-finger kit devices of 12 um at
    L=0.2, the same finger_split as MSRC, so a replica finger is the same drawn finger as
    a ring-source finger.
  - MC (3 fingers of 8.67/8.66/8.67 um, L=0.13) follows, then the OTA load pair MLA/MLB. The NMOS row holds
    MIA, the tail MTL (16 um, single finger), and MIB.

### vco_core (88.6 x 80.3 um, 7109 um2 with the guard ring; 88.8 x 88.3 um, 7838 um2 with the `row` ring)

- **Floorplan**: ring and vref sit above a metal5 bus; trimdac, vtoi and repbias sit
  below it.
- **Bus**: one horizontal metal5 track per shared net (vss, vbn, vcas, vbpr, vbp, vr,
  vdd).
- **Drops**: every cell port on a shared net drops in metal4 from its channel track to
  its bus track.
  - A drop's x is chosen clear of the cell's own metal4 (resistor drops) and of every
    other drop, by at least 0.6 um (0.8 um from the cell's own metal4).
  - Each cell's rails leave its left edge in metal1, to via stacks and drops outside the
    cell.
  - The ring's four rails (vss, vr, vdd, vbp) drop the same way, left of the ring.
- **Ports**: vtune, b0-b3 and x are labelled on their cell's track. p1..n4 are labelled
  on the ring's phase tracks, vbp and vr on the bus, and vss and vdd on the ring's rail
  stubs.
- **Guard ring**: closed p+ (psubdiff, 0.8 um wide), 1.5 um outside the cells. Contacts
  run all along it, under a closed metal1 ring. It is tied to vss by the ring's vss rail
  stub, carried on in metal1 to the guard ring. The vss label is on the rail stub, not on
  the guard ring, so the guard check has to find a metal path to vss.
- **N-well ties**: every n-well has its own tap under its vdd (or vr) rail.
- **CORE_AREA**: the bounding box of the GDS, guard ring included. `make area` writes it to
  `build/results/layout.csv` (source layout, KLayout); the extraction gate writes the box Magic
  sees (source pex) as the second view of the same figure.

## Periphery: buf50 and div4 (issue 6)

Both blocks are generated like the core cells (kit generators only, sizes read only from
`ringvco.design.BUF` / `DIV`, pins labelled with the schematic's port names) by
`ringvco/playout.py`. `make layout` builds them with the core cells. `make drc lvs` covers
`buf50` and `div4` (`LAYOUT_CELLS` default), and `make guard-check` covers them too. Both
are clean on the kit's full KLayout deck (`--no_density`) and in Magic `drc(full)`. Both
match in the kit LVS, including pins, W/L/ng of every MOS, and the rppd and cap_cmim
sizes. Each has a closed p+ guard ring tied to vss, and `layout/guard_check.py` passes.

| cell | bounding box (guard ring included) | area | kit DRC | Magic DRC | kit LVS + fingers | guard check |
|---|---|---|---|---|---|---|
| buf50 | 26.5 x 25.9 um | 685 um2 | 0, ~35 s | 0 | match, ~13 s | OK |
| div4 (with 2 x tspc_div2) | 30.9 x 32.2 um | 996 um2 | 0 | 0 | match | OK |
| tspc_div2 (subcell, no ring of its own) | 12.1 x 9.0 um | 108 um2 | 0 | 0 | match | - |

| buf50 | div4 |
|---|---|
| ![buf50](layout_buf50.png) | ![div4](layout_div4.png) |

tspc_div2: ![tspc_div2](layout_tspc_div2.png)

### buf50 (`build_buf50`)

- **Columns, left to right**: stage 1 (MN1/MP1), stage 2 (MN2/MP2, 2 fingers), output stage
  (MNO 8 x 4 um, MPO 16 x 4 um, one generator instance each, shared diffusion), then the
  series resistor RS (kit `rppd`, w 4 um, l 0.5 um, current along y).
- **Rows, bottom to top**: vss rail over a p+ tap, NMOS row (gate bars up), a routing channel,
  PMOS row (gate bars down) in one n-well, and the vdd rail over its n-well tap.
- **Small signals** (in, a1, a2) run on one metal3 track in the channel, as disjoint
  segments. Each stage's N and P gate pads are joined by a metal2 strap, and so are its N
  and P drains.
- **Output stage**: MNO and MPO are left-aligned, so the 4 NMOS drain columns share x with
  4 of the 8 PMOS drain columns (pitch 0.51 um).
  - Every output source/drain column has via1 cuts along its length (7 per column) and a
    0.30 um metal2 strap. Sources run to the rails; drains run to the d bus, with 6 via2
    cuts per strap.
  - The d bus is metal3, 3.0 um wide, from the first drain strap to RS.
  - RS's heads each get a 3.96 x 1.85 um metal1, metal2 and metal3 pad, with 24 via1 and
    24 via2 cuts. The metal1 pad also gives the kit ContBar the 0.05 um metal1 enclosure
    (CntB.h1) that the generator's own head metal lacks.
  - `out` is labelled on the upper pad.

**Current rule and widths.** The rule is the kit's average DC current density, from
`libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef` (`DCCURRENTDENSITY AVERAGE`): Metal1
1 mA/um, Metal2-5 2 mA/um, Via1-4 0.4 mA per cut, TopMetal1 15 mA/um. The output carries
0.6 V / (50 + 49.9 + 35) ohm = 4.4 mA at the high level and 4.9 mA at the low level, one
polarity per half period (docs/buf50.md). The wiring is sized for `I_OUT_DESIGN` = 5 mA:

| path | drawn | capacity by the rule |
|---|---|---|
| d bus (all output drains to RS) | metal3 3.0 um | 6.0 mA |
| RS heads, `out` pad | metal1, metal2, metal3 pads 3.96 um wide; 24 via1 + 24 via2 cuts | 7.9 mA per metal2/metal3 pad; 9.6 mA per via layer; into the generator's head: its metal1 (3.96 um, 3.96 mA) + its 9 via1 cuts (3.6 mA) |
| vss, vdd rails | metal1 2.0 um + metal2 2.0 um in parallel, via1 every 1 um (2 rows) | 6.0 mA |
| one output S/D column (2 fingers) | metal1 0.26 um (generator) + metal2 strap 0.30 um; 7 via1 cuts | 0.86 mA; 2.8 mA |
| drain strap to the d bus | 6 via2 cuts | 2.4 mA |

The worst column is an NMOS drain column, which carries 4.9/4 = 1.2 mA while the output is
low. That is 0.6 mA averaged over the period, against a capacity of 0.86 mA. The 1.2 mA peak
is over the average-DC figure of that single column. The kit gives no peak or RMS limit,
and the column pitch (0.51 um, from the generator) leaves no room for wider straps. Gates
and stages 1-2 carry only capacitive current (~0.1 mA average) and use minimum widths.
`tests/test_layout_periphery.py` checks these numbers from the generator's constants and
the head-pad cut counts.

**Fix around the kit flow.** Magic's GDS writer leaves out EXTBLOCK (111/0) over kit rppd
cells, as it does for rhigh. Without EXTBLOCK the kit LVS extracts no resistor, so
`layout/fix_rhigh.py` now also adds EXTBLOCK (and pSD if it is missing, never nSD) to
every `rppd_*` cell.

### div4 (`build_div4`) and tspc_div2

- **tspc_div2**: the bias-cell generator (`alayout.draw_cell`) with a new plan.
  - NMOS row: MN3, MN2, MN1, MN5, MN4. PMOS row: MP1, MP2, MP3, MP4.
  - The internal nets a, b, c, x and y are labelled metal3 tracks; clk and qb are pins.
  - Every track, the pins' included, spans only its own stubs (plan option
    `short_ports`): no full-width track.
- **div4** is hierarchical, like its schematic (compact floorplan, second version):
  - Its own 12 devices are drawn by `draw_cell` with a plan, in signal order left to
    right: the input buffer, the self-biased inverter and its 0.15/4 feedback pair, and the
    sharpening, inter-stage and output inverters (N and P of one stage in one column).
    Every track (in, out, bo, g, so, clk, q1, clk2, q2) spans only its stubs.
  - The two tspc_div2 sit side by side right under the devices (1.2 um gap), their rails
    bridged in metal1; the rails reach the devices' rails through two metal2 straps left of
    the cells (vss, vdd).
  - clk, q1, clk2 and q2 each go down one metal4 drop from the device track straight
    onto the flip-flop's track (at the x that needs the least metal3 extension, drops of
    different nets at least 2 um apart). No bus; no metal5 on a signal net except the cap.
- **Coupling cap CC** (kit `cap_cmim`, 4.5 x 4.5 um) sits right above the input buffer and
  the self-biased inverter.
  - Bottom plate (Metal5) -> g: through a Metal5 tab right of the plate, with Via4 0.9 um
    clear of the MIM (MIM.i), and one metal4 drop onto the g track.
  - Top plate -> bo: TopMetal1 may not leave the MIM area (Magic MIM.e: TopMetal1 beyond
    the Vmim is "unrelated" TopMetal1 within 0.6 um of the MIM). So the top plate goes up
    through a TopVia2 (2 x 2 um) to a TopMetal2 strap (3.2 um wide). It comes back down
    left of the cap through TopVia2, TopMetal1, TopVia1, Metal5, Via4 and one Metal4 drop to
    the bo track.
  - The first version (full-width tracks, a metal5 bus, the cap right of the devices,
    36.9 x 31.5 um) put 13 fF on bo and 20 fF on each clock/flip-flop net; this one puts
    7 fF on bo and 9-10.6 fF on them (docs/div4.md, "Post-layout").
- **Feedback pair** (W 0.15 um, L 4 um): at this size the kit generator's gate contact row
  ends 0.145 um from the source/drain contact metal (M1.b 0.18 um), even in the generator
  cell alone.
  - These two devices are generated without a contact row (`topc 0 botc 0`, Dev gate
    `top0`/`bot0`). The parent cell draws a single poly contact at the middle of the gate,
    past the end cap (`layout.GATE_SHAPES`).
  - `draw_cell` also keeps its vss rail 0.18 um clear of a short column's 0.5 um metal1
    extension. This changes nothing in the core cells (checked: same DRC/LVS results, same
    CORE_AREA).
- **Finger check**: `verify.finger_counts` now numbers the instances of a subcircuit in the
  order of the nets they connect to. Schematic and extraction list xff1/xff2 in different
  orders, which had paired the wrong flip-flop's internal nets.

### Tests (`tests/test_layout_periphery.py`: 4 tests, with `tests/test_layout_amux.py` 13 tests in 73 s on 2 cores, `taskset -c 0,1`, 2026-12-17, other cores loaded)

| test | fault, made at test time in a copy of the layout gate's GDS | result | control (the copy unedited) |
|---|---|---|---|
| buf50 output device mis-sized | MNO gets its own copy of its kit cell, with Activ 0.1 um longer under all 8 fingers (W 32 -> 32.8 um) | LVS MISMATCH, device differs in W | passes LVS |
| div4 net opened | the rightmost top-level Via4 (the only link from CC's bottom plate, through its Metal5 tab, to g) removed | LVS MISMATCH | passes LVS |

The tests read the cells the layout gate built (no second build). The clean verdicts (kit
DRC full deck, Magic DRC, LVS with fingers and port order, guard ring) are the gates; the
buffer's wiring capacity against 5 mA is checked here.

### Not done / limits

- div4 (996 um2) leaves the area right of the cap empty; the cap could move there only at
  the cost of longer bo/g wiring.
- Neither block has dummies. The output stage's outer fingers see no neighbour.
- RC extraction: buf50 (docs/buf50.md, "Extracted layout") and div4 (docs/div4.md,
  "Post-layout": it still does not divide at the CI corners with the compact layout).

### amux (`ringvco/amuxlayout.py`, `build_amux`)

The analog test mux, 33 devices as `ringvco.amux` names them, drawn by the bias-cell
generator (`alayout.draw_cell`): NMOS row over the vss rail, a metal3 channel with one
track per net, PMOS row under the vdd rail in one n-well.  Left to right in both rows:
s0/s1 inverters, the three NAND2 (series NMOS pair) with their enable inverters, the NOR2
(series PMOS pair) of the off line, then the three transmission gates (MNTk under MPTk) and
the shunt MSH.  Port tracks (s0, s1, in1-3, aout) run the cell width with the pin at the left
end.  Closed p+ guard ring (`alayout.guard_ring`, 1.2 um from the contents), tied to vss by
the rail carried on to it in metal1.  `LAYOUT_CELLS` and `make guard-check` include it.

| cell | bounding box (guard ring included) | area | kit DRC | Magic DRC | kit LVS + fingers | guard check |
|---|---|---|---|---|---|---|
| amux | 40.9 x 21.9 um | 894 um2 | 0, 21 s (49 s with a bench running beside it) | 0 | match, 11 s (36 s) | OK |

![amux](layout_amux.png)

Tests (`tests/test_layout_amux.py`, 4 tests, 49 s on 2 cores, `taskset -c 6,7`, shared
machine): kit DRC and Magic DRC clean, LVS + fingers clean (the netlist line of MNT2 checked
for W/L), guard ring OK, and a planted fault made at test time from the generated GDS:
the channel-2 transmission gate's NMOS MNT2 gets its own copy of its kit cell with Activ
0.1 um longer (W 1.0 -> 1.1 um): LVS MISMATCH.

Limits: the channel is tall (one track per net, 20 tracks) and the analog inputs run next
to the decoder tracks; those are static during a reading (the select bits are DC), so that
coupling only matters while switching.  No dummies beside the transmission gates.

## Checks and what they prove

| check | how | stage | ring | vref | trimdac | vtoi | repbias | vco_core |
|---|---|---|---|---|---|---|---|---|
| kit DRC (main + extra, no density) | `run_drc.py --no_density`, violations read from the .lyrdb | 0, 11 s | 0, 15 s | 0, 10 s | 0, 9 s | 0, 10 s | 0, 9 s | 0, 18 s |
| Magic DRC | `drc(full)` count, written at generation | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| kit LVS | `run_lvs.py --run_mode=deep`; verdict parsed from the log (the tool exits 0 on mismatch) | match | match | match | match | match | match | match |
| finger count (ng) | kit extraction `--net_only --no_simplify`, fingers per (model, L, G, {S,D}, B) vs ng*m | match | match | match | match | match | match | match |
| LVS + fingers, time | | 6 s | 6 s | 6 s | 6 s | 6 s | 6 s | 7 s |
| phase routing | `layout/phase_routing.py` on the ring GDS | - | equal, 8 nodes | - | - | - | - | - |
| guard ring | `layout/guard_check.py` (`make guard-check`) | - | - | - | - | - | - | OK, 2 s |

The guard check (KLayout Python) passes only if four things hold:
1. A closed p+ tap ring (Activ AND pSD, outside any n-well) exists whose opening
   encloses every other Activ, GatPoly and NWell shape.
2. The ring's contacts, each grown by 0.5 um, still form a closed loop around the core:
   there is no stretch of more than ~1 um without a contact.
3. Metal1 over the ring forms a closed loop.
4. That metal1 is on the net labelled vss. This is found by layout-to-netlist extraction
   over metal1-metal5 and their vias, not by a label on the ring.

The finger check exists because the kit LVS merges parallel fingers and compares only
total W and L. It costs ~3 s per cell, and `make lvs` runs it.

### Planted faults and their controls

Every planted fault is a deliberate test bug that a test makes in a COPY of the layout the
layout gate built (or of the netlist the LVS gate compared), with the makers in
`tests/faults/` (nothing of it in `ringvco/` or the Makefile; a test holds that). A GDS copy
says what it is in its library name ("DELIBERATE TEST BUG: ..."), a netlist copy in its first
line. Each bug has a control: the same copy made by the same maker the same way (the same
cells copied under the same names, the same file name in another folder) with the edit left
out; the control must pass the same gate that the bug must fail, and a case whose control
fails is not a test. Bug and control run side by side (`JOBS` at a time), through the gates' own entry points:
the full kit DRC deck (`verify.drc`), the LVS gate with its finger and port-order checks
(`verify.lvs`), the guard check, the phase-routing check.

| cell | bug (in a copy) | gate | must report |
|---|---|---|---|
| stage | MN1's kit cell copied with Activ 0.1 um longer (W 2.0 -> 2.1 um) | LVS | MISMATCH, device differs in W |
| stage | ng=12 -> 6 in the netlist, total W kept | LVS | finger count 6 vs 12 (the kit compare alone passes it) |
| stage | the two dummy gate stripes moved to 0.10 um apart | full DRC deck | Gat.b |
| stage3 | a copy of the left dummy poly line added 0.17 um left of it (at 0.18 um it must pass) | full DRC deck | Gat.b alone |
| ring (both floorplans) | the vss shields between the phase tracks removed (outer two kept) | phase routing | not matched, no node shielded on both sides |
| vco_core | Vtune shorted to VDD by a TopMetal1 strap; the rightmost bus via4 removed | LVS | MISMATCH |
| vco_core | the guard ring deleted; its metal1 tie to vss removed | guard check | no ring; ring not on vss |
| buf50, amux | one device's kit cell copied with Activ 0.1 um longer | LVS | MISMATCH, device differs in W |
| div4 | the via4 from the coupling cap to the self-biased inverter removed | LVS | MISMATCH |
| stage3, ring3, vco_core, buf50, div4, amux | one device's W 5 nm wider; one device's L 5 nm longer; the first two ports of the `.subckt` line swapped (`tests/test_lvs_damage.py`) | LVS | device differs in W / L; port order, both ports named |

The register macro's cases (the same three damages of its CDL, a short, a Metal1 width
fault) are in `tests/test_trimreg.py` (docs/trim_register.md).

One fault of the list above was not kept as an LVS case: ring3 with one stage's tail at
half width (stage x2 pointed at a copy of stage3). An unedited copy of stage3 placed the same
way fails LVS too (the kit compare aligns the hierarchy by cell name), so LVS would catch the
copy, not the width. That fault is caught by the extracted ring's phase error
(`tests/test_ring3.py`), against its control; LVS of W is held by the 5 nm cases.

## LVS tolerance

Read from the kit's KLayout LVS deck (its main deck and the rule decks it includes): the
only device-parameter tolerances it sets are 5 % on the inductors' w, s and d and 1 % on the
diodes' A and P. It sets no W or L tolerance for `sg13_lv_nmos`/`sg13_lv_pmos` (no
`tolerance` statement, no `EqualDeviceParameters` for the MOS classes), so KLayout compares
the MOS W and L without a tolerance of its own. One manufacturing-grid step (5 nm) in W or in
L of one device fails LVS for every laid-out cell (`tests/test_lvs_damage.py`;
`test_deck_sets_no_mos_tolerance_and_docs_say_so` reads the deck and this section). The
kit compare merges parallel fingers and compares total W and L only, so the finger count is
checked apart (`verify.finger_check`).

## Port order

The kit compare matches the top cell's pins by name, so a schematic netlist whose `.subckt`
line lists two ports in swapped places passes it, while every bench that connects the cell
by position (the ring bench connects ring3 so) would cross them. The LVS gate therefore holds
one port order three ways (`verify.port_order`): the schematic netlist's `.subckt` line, the
xschem symbol's pins in pin order, and the layout's ports, which the generators number in the
symbol's pin order (Magic `port make N`; `Cell.pin`). A difference fails LVS and names the
positions and ports. The register macro's CDL is held against its routed layout (DEF pin
order) in `trimreg.lvs`.

## What does not work yet, or is only partly done

- **CORE_AREA fails: 7109 um2 against a 3000 um2 limit (2.4x)** with the ring's bus over the
  stages (ring cell 48.7 x 31.1 um = 1512 um2; 1895 um2 with the shielded bus below the
  stages, core 7838 um2). The breakdown below is from before the shielded bus (7365 um2):
  - The cells' own bounding boxes sum to 4449 um2: ring 1492, trimdac 897, vref 757,
    vtoi 706, repbias 597 (before the core revision: 4255, ring 1329).
  - The rest is bus, drops, the packing of five cells of unequal height into two rows,
    and the 1.5 um gap + 0.8 um guard ring.
  - Even perfect packing would be ~4900 um2 with these cells.

  To reach 3000 um2, the cells themselves must shrink. The biggest levers:
  - Single-finger devices up to 16 um tall (repbias MTL 16/1, vtoi MT 10/0.5, MTL 8/1,
    trimdac MCAS 8/0.3) set the row heights. Folding them needs ng>1 in the schematic (a
    design decision), or rotated devices in the generator.
  - The resistor stacks, 1.5 um per 8-12 um segment.
  - One metal3 track per net at 0.6 um pitch; tracks of nets that do not overlap in x
    could share one y.

  The hand model's 2500 um2 estimate (device footprints x2) is far from this layout. The
  spec owner should know that the limit is at risk.
- (Fixed) trimdac / vco_core LVS failed on the DAC unit W only while `wu` was 2.475 um,
  off the generator's 10 nm grid; `wu` is now 3.1 um, on the grid.
- **No dummy transistors.** All dummies are gate-poly (stage, DAC unit rows) or poly
  strips (resistors); none has diffusion. Diffusion dummies would be real transistors, which
  the kit LVS keeps. They would have to be added to cells.py: in particular 2
  dummy units at each end of both DAC unit rows (4 in all), tied off (G=S=vss, D=ic or
  vss), and a latch-size dummy in the stage.
- **Resistor dummies are poly strips without the rhigh implants.** An rhigh dummy with
  the marker layers would extract as a resistor (floating or shorted), which the schematic
  does not have.
- **The rhigh layer fix is a post-processing step.** The GDS that Magic writes is not
  LVS-usable for rhigh without `layout/fix_rhigh.py`. Magic's own view of the cell does
  not have those layers, so they are checked only by the kit DRC.
- **Extracted (docs/pex.md): the core fails after extraction.** Each phase node carries
  ~31 fF of wiring (its two neighbours on the 0.5 um-pitch phase bus ~8.6 fF each, the
  stage's own outp/outn channel tracks 3.3 fF), the ring runs at 0.4x its schematic
  frequency. "Phase routing is matched" holds (1.2 % spread of the extracted phase-node
  capacitance), but matched is not enough: the bus must go (compact floorplan).
- **Not done**: density/fill, antenna check, LEF, and a placement optimiser (the floorplan
  is fixed in `CORE_CELLS_TOP/BOT`).
- **`make layout` builds stage, ring and the four cells twice**: once on their own, and
  once again inside vco_core (~50 s in all).
- **Dummies are gate-poly only.** The stage has dummy gate stripes at the row ends, at the
  device pitch, with no diffusion under them. A dummy transistor with all terminals on the
  rail fails the kit LVS, because the kit LVS keeps shorted devices and the schematic has
  no dummies. True diffusion dummies would have to be added to `cells.stage()`.
  The latch devices (0.43/0.65 um at L=0.13) sit at the inner row ends and have no dummy of their own
  width.
- **The stage is not perfectly p/n symmetric.** Every device pair is mirror-symmetric, but
  the `outn` track lies 0.5 um below the `outp` track in the channel, so the two output
  nodes differ slightly in wire length and in their neighbours.
- **Phase routing is matched in length, layers, vias and track spacing, but not in every
  neighbour.** The identity of the neighbouring tracks differs. Each drop's local
  surroundings inside its stage are mirror images: an inp drop vs an inn drop. Every node
  has the same mix of one output drop, one main-input drop and one skew-input drop.
- **Some finger widths are split.** MSRC (144 um / 12) and MREF (36 um / 3) now divide on
  the grid (12 um fingers). MC in repbias (26 um / 3) is still 8.67/8.66/8.67 um, a 0.1 %
  finger-to-finger difference; a wcas_r that divides by 3 on the grid would remove it.
- **The stage is built several times.** `make drc lvs` rebuilds the layout first (~50 s
  with vco_core), `build_ring` rebuilds the stage, and `build_core` rebuilds everything.
