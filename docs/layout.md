# Core layout (issue 5, first part): stage and ring

Status 2026-12-16: `stage` and `ring` are generated from `ringvco/design.py`, and both are
kit-DRC clean, Magic-DRC clean and LVS-clean against their xschem LVS netlists. W, L and the
finger count (ng) of every device match. The other core cells (vref, trimdac, vtoi, repbias,
vco_core) have no layout yet.

![stage](layout_stage.png)
![ring](layout_ring.png)

## Commands

```sh
make layout   # build/layout/<cell>.{tcl,mag,gds} + docs/layout_<cell>.png   (~2 s per cell + ~2 s per picture)
make drc      # kit run_drc.py --no_density, per cell, plus Magic drc(full); exit 1 on any violation
make lvs      # kit run_lvs.py --run_mode=deep vs xschem LVS netlist + finger-count check; exit 1 on mismatch
make drc LAYOUT_CELLS=stage      # one cell only (default: stage ring)
.venv/bin/python -m pytest -q tests/test_layout.py
```

The kit scripts need `klayout`, `pandas` and `docopt` in `$PYTHON_EXE` (these machines set it).
Without it, `ringvco.verify` stops with an error that says so.

## How it is built

- `ringvco/layout.py` writes one Magic Tcl script per cell (`build/layout/<cell>.tcl`). The
  script sources the committed helper procs `layout/lib.tcl`, and Magic runs it with the
  kit's magicrc. Every transistor comes from the kit generator
  (`magic::gencell_makecell sg13g2::sg13_lv_nmos|pmos`, `guard 0 conn_gates 1`, no
  generator vias). No kit cell is copied into the repo.
- Each cell takes two Magic runs. The first generates each device variant once and saves it,
  so that Python can read back its geometry: contact columns, gate bar, active, well. The
  second run places the devices and draws the taps, wells, wiring and pin labels around
  that geometry. Sizes come only from `ringvco.design.CORE`. A check copy with L 0.13->0.15,
  lsrc 0.2->0.25 and latch 0.3->0.35 was generated and came out DRC, LVS and finger clean
  without any change to the layout code.
- Widths: the kit generator centres the gate, so it draws each finger width on a 10 nm grid.
  A width it cannot draw exactly stops the generator with an error. MSRC (104 um, ng=12)
  would need 8.6667 um per finger, so it is drawn as 12 fingers in three abutting generator
  instances: 4 x 8.67 + 4 x 8.66 + 4 x 8.67 = 104.00 um. The wider fingers sit at both ends,
  so the device stays symmetric. This is needed because the kit LVS compares W strictly:
  12 x 8.67 = 104.04 um failed.

### stage (10.2 x 22.3 um bounding box at the current sizes)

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
- drain: a metal2 strap runs from N drain to P drain;
- output: a via2 drops onto the `outn`/`outp` track;
- input: a metal3 pad (input ports).

Pins are labelled with the schematic port names: inp inn skp skn on metal3 pads, outp outn
on metal3 tracks, vbp vr vdd vss on the metal1 rails. The rails run the full cell width, so
abutted stages connect.

### ring (4 stages abutted + MCR, 48.4 x 27.5 um bounding box)

The phase routing is the same for every phase node (p1..p4, n1..n4):
- One metal3 track of the full ring width (40.24 um) in a bus below the stages. The bus has
  8 tracks at 0.5 um pitch, with a vss shield track beyond each outer track, so every track
  has a metal3 neighbour at 0.24 um on both sides.
- Three metal4 drops, one each to the source stage output, the next stage's inp/inn and
  the skp/skn of the stage after that. Every drop is 9.62 um and runs from the lowest bus
  track to the top of the stage channel.
- Two via3 per drop.

`make lvs` and `tests/test_layout.py` measure this from the GDS (`layout/phase_routing.py`:
track length and width, drop lengths, vias per drop, metal3 gaps); they do not just assume
it. MCR (10/5 um) sits right of stage 4: gate to the vr rail (metal2), drain, source and bulk
to the vss rail, whose substrate tap continues under it.

## Checks and what they prove

| check | how | stage | ring |
|---|---|---|---|
| kit DRC (main + extra rules, no density) | `run_drc.py --no_density`, violations read from the .lyrdb | 0 violations, 15-20 s | 0 violations, 16-18 s |
| Magic DRC | `drc style drc(full)` count, written at generation | 0 | 0 |
| kit LVS | `run_lvs.py --run_mode=deep`; verdict parsed from the log (the tool exits 0 on mismatch) | match | match (hierarchical: stage x4 + MCR) |
| finger count (ng) | kit extraction with `--net_only --no_simplify`, fingers counted per (model, L, G, {S,D}, B) against ng*m of the schematic | match | match |
| phase routing | `layout/phase_routing.py` on the ring GDS | - | equal for all 8 nodes |

The finger check exists because the kit LVS merges parallel fingers and compares only
total W and L. It costs ~3 s per cell, and `make lvs` runs it.

`tests/test_layout.py` (6 tests, 40-55 s on this machine; the times vary by +-30 % with
load):
- DRC of the stage is clean, and Magic DRC is 0.
- LVS of the stage matches, including finger counts.
- Planted mis-sized device: the test takes the generated GDS and gives MN1 its own copy of
  the kit cell with Activ extended 0.1 um under the poly end cap (W 2.0 -> 2.1 um). LVS
  reports MISMATCH.
- Planted poly spacing: the two left dummy gate stripes are moved towards each other until
  0.10 um apart. DRC reports Gat.b. The full deck flags exactly Gat.b:1; the test runs only
  the gatpoly table, for time.
- Planted ng=6 in the schematic netlist: the finger check reports 6 vs 12. The kit compare
  alone passes this case.
- Ring phase routing is equal for all 8 nodes.

The faults are made at test time by `layout/plant_fault.py` (KLayout, batch mode).

## What does not work yet, or is only partly done

- **No layout yet** for vref, trimdac, vtoi, repbias and vco_core. There is no
  extraction/PEX, no density/fill (cells only), no antenna check, and no LEF.
- **Dummies are gate-poly only.** The stage has dummy gate stripes at the row ends, at the
  device pitch, with no diffusion under them. A dummy transistor with all terminals on the
  rail fails the kit LVS, because the kit LVS keeps shorted devices and the schematic has
  no dummies. True diffusion dummies need the design lead to add them to `cells.stage()`.
  The latch devices (0.6/0.9 um) sit at the inner row ends and have no dummy of their own
  width.
- **The stage is not perfectly p/n symmetric.** Every device pair is mirror-symmetric, but
  the `outn` track lies 0.5 um below the `outp` track in the channel, so the two output
  nodes differ slightly in wire length and in their neighbours.
- **Phase routing is matched in length, layers, vias and track spacing, but not in every
  neighbour.** The identity of the neighbouring tracks differs. Each drop's local
  surroundings inside its stage are mirror images: an inp drop vs an inn drop. Every node
  has the same mix of one output drop, one main-input drop and one skew-input drop.
- **The PMOS finger widths are split.** MSRC's 12 fingers are 8.67/8.66 um (see above), a
  0.1 % finger-to-finger difference. A design-side alternative is a wsrc that divides by 12
  on the 10 nm grid.
- **The stage is built twice.** `make drc lvs` rebuilds the layout first (~4 s), and
  `build_ring` rebuilds the stage.
