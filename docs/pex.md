# Parasitic extraction of the core and the buffer (post-layout re-simulation)

Module `ringvco/pex.py`; `make pex` (core: extraction + the core benches, short form, tt/ss/ff
of `spec/corners.csv`), `make pex-check` (-> `reports/spec_check.md`, source pex), `make buf-pex`
(buffer). `make check` runs both and holds the `pex` rows against the table.
Results: `build/results/pex.csv`, `build/results/buf50_pex.csv` (rows `id,corner,pex,value`),
phase-node capacitances in `build/pex/phase_caps_rc.json` and, from the capacitance-only
extraction (`python -m ringvco.pex extract --c-only`, also run by `make pex-extract`),
`build/pex/phase_caps_c.json`.

**Update (2026-12-16): with the ring's phase bus over the stages (now the
default) the effective wiring per phase node is 23.8 fF instead of 29.1, the top code
reaches 2.13 / 1.74 / 2.44 GHz (tt/ss/ff), `make pex-check` gives 18 passed, 9 failed (23 / 4
before the rows at 2.44 GHz were made to fail where no code holds 2440 MHz), and the band is
still missed at tt and ss; see "Bus over the stages" at the end. The tables
below are the earlier floorplans, kept for comparison.**

## Extracted devices and the kit's pre_layout switch

**Decision (2026-12-18): extracted netlists run their devices at `pre_layout=0`, with the
gate-to-contact capacitance (which the layout has and neither extractor reports) added per
finger as explicit gate-source and gate-drain capacitors from the hand count below. Every
extracted cell's rows (ring3, vco_core, buf50, div4, amux) are judged with that netlist
(`pl0c` below).** `ringvco/pex.py` does it in its post-processing: `pre_layout=0` on every kit
lv MOS line and two capacitors `CGC<n>` per finger of `gate_contact_ff(w, l)`, the hand count
less a flat 6 aF/um per side for what Magic already extracts (the inverter fingers' 5.5-6.6;
the tail finger's own 22.6 aF/um is not used, so its two capacitors are 0.56 fF instead of the
study's 0.43: they hang on vbp, the rails and vdd). Schematic netlists keep the model default
`pre_layout=1`, where it stands for the layout's device parasitics. The flow's ring3 with this
netlist (`make ring-pex`, 2026-12-18): RING_FMAX 4.909 / 3.154 / 7.260 GHz, RING_IDD 0.953 /
0.977 / 0.916 mA at tt / ss / ff, the study's `pl0c` within 0.1 %. Every run below is from
`taskset -c 6,7 env JOBS=2 .venv/bin/python -m ringvco.prelayout [model|magic|hand|kpex|ring]`
(module `ringvco/prelayout.py`; results in `build/prelayout/*.json`), 2026-12-17/18, ngspice-45,
Magic 8.3.629, the kit's magicrc.

**What the switch is.** In the kit's lv model cards (PSP 103.6 parameter library; rfmode=0, as
every device here) `pre_layout` changes two parameters only: `dlq`, the channel-length offset
of the charge model (20 nm more negative for nmos and 30 nm for pmos at `pre_layout=0`), and
`lov`, the gate overlap length (9 nm shorter for nmos, 8.85 nm for pmos). The outer fringe `cfrw` (gate to
source/drain, 0.2 fF/um nmos and 0.1 fF/um pmos per side, divided by ng) **does not depend on
`pre_layout` at rfmode=0**: it is in the device under both settings. (Earlier text here and in
`ringvco/pex.py` said `pre_layout=1` keeps `cfrw`. That was wrong.) Junction capacitances
(`cjs`, `cjd`) do not change. The kit on this machine has no text that says what
`pre_layout` is for: the model cards, the subcircuit wrappers (default `pre_layout=1`), the
netgen setup (which deletes the property before compare) and the simulator symbol libraries
name it but do not explain it. Neither the kit's model documentation (the public compact-model
documentation of the lv devices) nor any Magic or extraction guide that mentions it is on
this machine. So the decision below rests on measurement, not on a stated intent.

**What `pre_layout=1` adds, per device class** (`model`, tt, one finger ng=1, source and bulk
at the rail, drain at vdd/2, gate at vdd/2; intrinsic = change of PSP's `cgg`, overlap = change
of `cgsol` + `cgdol`; the last two columns are what the layout has between gate and
source/drain, per side):

| class | finger W/L [um] | intrinsic (dlq) [fF/um] | overlap (lov), per side [fF/um] | total added [fF/um] | per finger [fF] | gate C of a finger, pl 1 / 0 [fF] | Magic, gate to S/D, per side [aF/um] | hand count, per side [aF/um] |
|---|---|---|---|---|---|---|---|---|
| tail p | 8/0.5 | 0.242 | 0.141 | 0.524 | 4.19 | 36.70 / 32.51 | 22.6 (gate bar included) | 76 |
| main n | 1.25/0.13 | 0.127 | 0.129 | 0.385 | 0.48 | 2.01 / 1.52 | 5.5 | 50 |
| main p | 1.9/0.13 | 0.214 | 0.140 | 0.493 | 0.94 | 2.64 / 1.70 | 5.7 | 54 |
| feed-forward n | 1.44/0.15 | 0.137 | 0.129 | 0.395 | 0.57 | 2.55 / 1.98 | 6.4 | 58 |
| feed-forward p | 2.19/0.15 | 0.221 | 0.140 | 0.501 | 1.10 | 3.45 / 2.36 | 6.6 | 58 |
| latch n | 0.87/0.15 | 0.136 | 0.129 | 0.395 | 0.34 | 1.54 / 1.19 | 5.9 | 48 |
| latch p | 1.32/0.15 | 0.220 | 0.139 | 0.498 | 0.66 | 2.07 / 1.42 | 6.3 | 63 |

Averaged over a full gate swing (0 to vdd) the added total is 3-9 % lower (main n 0.371, main p
0.454 fF/um). At ss and ff it is 0.34-0.48 and 0.43-0.56 fF/um. On one phase node (the gates of
2+2 main, 2+2 feed-forward and 1+1 latch fingers, and the drain edges of its own stage)
`pre_layout=1` adds 7.2 fF on the gates and 2.1 fF of drain-side overlap at tt (6.5 + 1.9 at
ss, 7.8 + 2.2 at ff). That is about as much as all of Magic's wiring on the node (10.0-10.3 fF,
C-only, `build/pex/ring_caps_ring3.json`).

**What Magic extracts for one device** (`magic`: each committed device cell of `layout/ring3/`
extracted alone, C only, cthresh 0, `setarch -R`; main n, 2 fingers of 1.25/0.13, per finger):
gate to source 6.85 aF, gate to drain 6.85 aF, gate to substrate 52 aF (the poly end caps
beyond the diffusion), gate to the neighbouring gate 5.9 aF, source to drain 164 aF (the
metal1 columns, 0.25 um apart), source/drain to substrate 73 aF (metal1 fringe). In the kit's
Magic tech file (extract section, nominal variant) the only rules between gate poly
(`allpoly` includes the fet types) and source/drain are the poly-metal1 ones: metal1 over poly
78.7 aF/um², metal1 edge over poly 49.4 aF/um, and poly edge under metal1 23.2 aF/um (Magic
scales side overlaps with distance). Here that is the poly edge's fringe to the metal1 over the
contact column. There is no rule
between poly and the contact cuts (a diffusion contact is diffusion plus metal1 to Magic, not
a conductor of its own), and no gate-to-diffusion overlap or fringe (the fet tile is the device).
Diffusion has no area or perimeter capacitance to substrate. The file says "device
capacitances to substrate are taken care of by the models", and diffusion appears only as
the bottom plate under metal. So the model's junction capacitance from `as/ad/ps/pd` is
**not** double counted, and the source/drain-to-substrate figures above are metal1 only.
The PMOS cells give the same picture (5.7-6.6 aF/um per side).

**Hand count for one finger** (`hand`; stack from the kit's ITF file: gate poly 0.16 um
thick, nitride liner 0.05 um with k 6.5, oxide k 4.1; metal1 bottom 1.04 um over the active,
the contact height in the second extractor's stack for this kit; geometry as the kit generator
draws it: 0.16 um contacts at 0.34 um pitch, 0.11 um from the gate (Cnt.f, the minimum in the
kit's KLayout DRC deck; Cnt.b 0.18 um), the metal1 edge 0.06 um from the gate; contacts per
column counted in `build/layout/ring3.gds`). The kit's layout rules and process specification
documents were not read: there is no PDF text tool on this machine. So the stack comes from the
ITF file and the rule values from the DRC deck. Per contact
facing the gate: the gate sidewall against the contact
sidewall, a parallel plate 0.16 um high, 0.27 um wide (the contact plus half a gap of fringe
each side), 0.11 um apart, liner and oxide in series (k_eff 4.93): 17.1 aF. The gate top's half
against the contact above it, (2 k eps0/pi) ln(1 + (L/2)/0.11): 2.9-3.2 aF. Plus the gate top to
the metal1 over the column: 1.4-3.9 aF per column. Main n (3 contacts per column): 62 aF per
side = 0.050 fF/um. The classes give 48-63 aF/um per side. Magic extracts 5.5-6.6 aF/um of that,
so about 0.045 fF/um per side is missing from Magic's netlist: 1.6 fF on the gates and 0.8 fF
on the drains of one phase node, 2.3 fF in all. The `pre_layout=1` padding is 9.2 fF.
Only part of that padding overlaps this missing piece: its overlap part alone (0.13-0.14 fF/um
per side) is 2.2-2.7 times the hand count, and its intrinsic part (0.13-0.24 fF/um) has no
layout counterpart at all.

**Second extractor** (klayout-pex 0.6.12 with klayout 0.30.12, installed from PyPI into its own
venv `build/prelayout/kpex-venv`, Python 3.12.1; its 2.5D engine, coupling-capacitance mode;
command in `ringvco.prelayout.KPEX_CMD`). On `build/layout/ring3.gds`, cell ring3, it finds the
same 128 devices. Its LVS step reports "Netlists don't match" against the dummy schematic it
makes when none is given; this is expected and does not stop the extraction. Per phase node
it finds 7.28-7.44 fF, against Magic's 9.97-10.34 fF (C only) and 10.8-11.2 fF (RC netlist):
about 28 % less wiring, not more. On the main n cell alone it reports gate to source and gate to
drain 13.6 aF per finger side (10.9 aF/um), source to drain 87 aF and gate to substrate 38 aF.
Its Magic engine on the same cell reproduces Magic's 6.85 / 164 / 52 aF. Neither extractor
reports anything like the model's 0.13-0.14 fF/um of overlap, or the hand count's 0.05 fF/um.
Neither has a device-level model of the gate-to-contact capacitance. The output and the venv
stay under `build/prelayout/` and are not committed.

**The ring under each setting** (`ring`: `ringvco.ringbench.sim(dut_kind="pex", ...,
write=False)` on copies of `build/pex/ring3_rc.spice`, run on 2026-12-18 before the flow took the
decision: `pl1` was then the flow's run, `build/results/ring3_pex.csv`; `pl0` has `pre_layout=0` on
all 128 device lines; `pl0c` is `pl0` plus, per finger, a gate-source and a gate-drain capacitor
of the hand count less Magic's own gate-to-S/D value: 37-113 aF (430 aF on the tail fingers,
whose gate is DC). Since the decision, `ringvco.prelayout ring` rebuilds the three from the
flow's netlist, which is `pl0c`.) The bench's divider-input load stays a schematic device at
`pre_layout=1` in all three: it stands for a cell that is not extracted here.

| row (limit) | pl1 tt / ss / ff | pl0 tt / ss / ff | pl0c tt / ss / ff |
|---|---|---|---|
| RING_FMAX [GHz] (>= 2.604) | 4.190 / 2.721 / 6.141 | 5.228 / 3.366 / 7.711 | 4.909 / 3.154 / 7.260 |
| RING_FMIN [GHz] (<= 2.3) | 0.971 / 0.861 / 1.648 | 1.195 / 1.053 / 2.049 | 1.119 / 0.984 / 1.922 |
| RING_IDD at 2.44 GHz [mA] (<= 1.3) | 1.167 / 1.196 / 1.130 | 0.876 / 0.895 / 0.844 | 0.954 / 0.978 / 0.917 |
| centring vbp [V] | 0.641 / 0.398 / 0.805 | 0.673 / 0.527 / 0.832 | 0.664 / 0.504 / 0.825 |
| RING_PHASE_NOM [deg] (<= 0.75) | 0.312 / 0.218 / 0.288 | 0.373 / 0.309 / 0.330 | 0.373 / 0.252 / 0.323 |
| RING_START [periods] (<= 100) | 2.51 / 2.63 / 2.17 | 2.35 / 2.94 / 1.99 | 2.39 / 3.07 / 2.03 |

`pre_layout=0` makes the extracted ring 25 % faster at full tail current (tt 5.23 against 4.19
GHz) and lowers the current at 2.44 GHz by 25 % (0.88 against 1.17 mA). An earlier run of the
same netlist, quoted in the issue, gave 5.26 / 4.21 GHz at tt; this one gives 5.23 / 4.19 GHz.
Adding the hand count takes back about 30 % of that (4.91 GHz, 0.95 mA). Every row passes its limit under all
three settings, so no verdict changes. What changes is the margin, above all RING_IDD: ss
0.98 mA against 1.20 mA for the 1.3 mA limit.

**Why `pre_layout=0` (with the hand-count capacitors).** (1) Magic's extraction already holds
the layout's wiring, and with it the source/drain metal1 and the poly's own fringe to it.
`pre_layout=1` does not add a layout element. It lengthens the charge model's channel (`dlq`)
and its overlap (`lov`). That puts 9 fF on each phase node, about as much as the whole
extracted wiring of the node. (2) The one physical capacitance that the extraction misses at
the device, gate to contact and gate to the metal1 over it, is 0.05 fF/um per side by hand.
That is a quarter to a third of what `pre_layout=1` adds, and the second extractor
does not report it either. So `pre_layout=1` over-counts the load by about 7 fF per phase node. `pre_layout=0`
alone under-counts it by 2.3 fF, and `pre_layout=0` plus the hand count is the best figure
available. The spread between `pl0` and `pl0c` (6-7 % on RING_FMAX, 9 % on RING_IDD) is the
uncertainty this hand count leaves. (3) The outer fringe `cfrw`, which the model does
carry for the gate-to-source/drain field, stays under both settings, so nothing the layout has
is lost by switching. Schematic netlists keep the default 1: they have no extracted wiring, and
that is the case the switch's name describes.

**What it changed (2026-12-18).** `ringvco.pex` post-processing (above); `make ring-pex` re-centred
the ring (ss 0.398 to 0.504 V) and the ring3 Monte Carlo and RING_PN run at the new centring;
every extracted block's rows in the committed report (`make check`) are at the new setting. The
core sections below were measured before it, at `pre_layout=1`; their figures are kept as they
were measured, and the committed report holds the current ones. The revision-2 core is not
re-analysed here: it is replaced by revision 3.

**Headline: the core fails after extraction.** The layout puts about 31 fF of wiring on each
phase node, more than the devices' own ~29 fF, and the ring runs at about 0.4 of its
schematic frequency: at tt (27 C, 1.20 V, Vtune 0.6 V) 0.79 GHz at code 0 up to 1.49 GHz at
code 15, against 1.97-3.66 GHz in the schematic. No trim code reaches 2400 MHz at any corner
(table below). The buffer passes after extraction (its load is the pad, not its wiring).

## Method

1. Magic (kit magicrc) flattens `build/layout/vco_core.mag` and runs `extract do resistance;
   extract all; ext2sim; extresist all; ext2spice` with `cthresh 0`, `rthresh 0`: every
   capacitance to substrate and every coupling capacitance Magic finds, plus the resistance of
   wires, vias and contacts. Flattening is needed because a hierarchical `extresist` left device
   terminals floating (toolflow notes). 2-4 s.
2. Devices come out as the kit's subcircuits, one per drawn finger (MSRC: 12 x 12 um), with
   `as/ad/ps/pd` from the drawn diffusion. Magic writes no `pre_layout`; since 2026-12-18 the
   post-processing sets `pre_layout=0` and adds the gate-to-contact fringe per finger ("Extracted
   devices and the kit's pre_layout switch" above); the figures of the sections below were
   measured before, at the model default 1. (Corrected 2026-12-18: this step said that
   `pre_layout=1` keeps the gate-to-contact fringe `cfrw`. It does not. At rfmode=0, `cfrw` is
   the same under both settings, and `pre_layout` moves only `dlq` and `lov`.)
3. Post-processing (`ringvco.pex.postprocess`), each step because of a measured problem:
   - **Capacitance double count.** With `ext2spice extresist on`, Magic 8.3.629 writes each net's
     lumped capacitances on the net's main node AND extresist's own distributed substrate
     capacitances on the resistor sub-nodes (`net.tN`, `net.nN`). Phase node p1 then totals
     51.5 fF, against 30.8 fF in a capacitance-only extraction of the same layout. The 739
     distributed copies are dropped; the lumped ones (p1: 34.0 fF, 10 % above the C-only
     figure) stay. `tests/test_pex.py` checks that no copy is left.
   - **Floating dummies.** 35 nets have no DC path (gate-poly dummies, resistor dummy strips).
     At ss the operating point then needed minutes of gmin and source stepping (8 min of wall
     time per bench on the loaded machine; 2.5 s after the fix). Each gets 1 TOhm to vss. The
     nets are found by the netlist's own DC graph (`ringvco.pex.dc_floating_nodes`: resistors,
     MOS channels and junctions; capacitors and gates are no DC path), not by Magic's
     `**FLOATING` note; it finds the same 35, and after the tie none is left (tested, with a
     planted node reached only through a capacitor and a gate).
   - **Same netlist every run (2026-12-16).** Two extractions of the same layout listed every
     device in a different order (Magic orders devices and extresist sub-nodes by pointer
     hashes, which move with address-space randomisation). ngspice then orders its matrix
     differently, pivots differently, and the DC operating point of a code whose DAC branches
     are off (their middle nodes held only by off devices, e.g. `x_trimdac.d3`,
     `x_trimdac.ic`) either converges directly, after gmin stepping, or not at all: a
     `make` on 4 cores (reported in the issue) hit an unresolved "singular matrix" at ff code 11 (reported at
     `...nsg13_lv_nmos#GP`, a PSP internal gate node) and turned the whole ff column to FAIL.
     Magic now runs under `setarch -R` (`ringvco.layout.magic_cmd`): the raw output is
     byte-identical run to run (`tests/test_pex.py`), so every code converges the same way on
     every run (this netlist: gmin stepping completes at the codes that need it).
   - The ports must equal the schematic's, by name, or the run stops with the difference (a
     test plants a lost port); they are written in the schematic's order.
4. The same benches as the schematic (`ringvco.benches.run(dut=..., source="pex")`), so every
   figure below is measured the same way. One change to the shared measurement: a frequency
   now needs 2 whole periods in its window instead of 3, because the extracted ring at 0.7 GHz
   shows only 3-4 rising crossings in the 5 ns windows of the short form.

## Phase-node capacitance (matched routing)

| node | p1 | p2 | p3 | p4 | n1 | n2 | n3 | n4 | spread (max-min)/mean |
|---|---|---|---|---|---|---|---|---|---|
| C-only extraction [fF] | 30.83 | 30.81 | 30.81 | 30.88 | 31.19 | 31.16 | 31.16 | 31.15 | 1.2 % |
| RC extraction, after the fix above [fF] | 33.95 | 36.24 | 34.97 | 34.89 | 34.83 | 35.98 | 34.92 | 34.02 | 6.5 % |

The routing is well matched (1.2 % in the C-only view; the RC view's 6.5 % comes from how
extresist splits the lumped values between sub-nodes, not from the geometry). The problem is
the total. Where p1's 30.8 fF sits (C-only):

| to | fF | from |
|---|---|---|
| n1 (its complement) | 11.45 | bus neighbour (0.24 um metal3 space over 40 um) + stage channel (outp/outn tracks 0.5 um pitch: 3.3 fF) |
| vss | 10.22 | the bus shield track beside it (~8.6 fF) + fringe to substrate |
| other phases | 7.2 | drops crossing the bus, latch and feed-forward wiring in the stage |
| vr | 1.93 | stage rail |

Extracting the stage alone gives 7.9 fF on each output; the ring's 8-track phase bus adds the
rest. Magic's sidewall coupling for metal3 at the 0.24 um minimum space is about 215 aF/um.

### Hand check: is a 2.5x slow-down what this capacitance predicts?

`ringvco.pex.effective_wire_cap` counts what one transition has to charge: capacitance to a
quiet net once, a coupling capacitance to another phase node (1 - cos dphi) times (2 for the
complementary node, whose transition is simultaneous and opposite). For p1 (C-only) that is
12.2 fF quiet + 30.6 fF switched = **42.8 fF** effective wire load. With the hand model's
C_node of 29.5 fF (tt, devices + load), f = I/(8 C V_R (1+s)) at the same current predicts
f_pex/f_sch = 29.5/(29.5 + 42.8) = **0.41**. Simulated at tt, code 7, Vtune 0.6 V:
1.154/2.859 GHz = **0.40** (the rail voltage moves little at a given current). Hand and
simulation agree within 3 %; the slow-down is the wiring, not a broken extraction. A check with
every extracted capacitor removed (devices and resistors kept) gives 2.718/2.842/2.995 GHz at
code 7 against 2.730/2.859/3.011 GHz in the schematic (-0.5 %): the devices and the resistor
network are extracted right. (That check was a one-off run: the extracted netlist with every
C line deleted, through `benches.deck_tune` at tt, code 7; it is not a make target.)

## Results: schematic vs extracted (short form, CI corners)

Shielded phase bus at a 0.8 um pitch (layout since 2026-12-16, "Shielded phase bus" below),
`make pex` with the settled pushing bench:

| row (limit) | tt schematic | tt pex | ss schematic | ss pex | ff schematic | ff pex |
|---|---|---|---|---|---|---|
| CORE_BAND (>= 1 code) | 2 | **0** | 2 | **0** | 3 | **0** |
| CORE_OVERLAP (>= 30 %) | 60.0 | 58.9 | 55.5 | 53.5 | 62.5 | 62.1 |
| CORE_FINE (>= 100 MHz) | 323 | 123 | 211 | **34.2** | 382 | 165 |
| CORE_KVCO_RATIO (<= 2) | 1.05 | 1.21 | 1.07 | 1.02 | 1.02 | 1.14 |
| CORE_IDD (<= 1.5 mA) | 0.733 | 1.26 | 0.766 | 1.03 | 0.708 | 1.41 |
| CORE_PUSH (<= 1.5 GHz/V) | 0.303 | 0.036 | 0.518 | **2.11** | 0.220 | 0.399 |
| CORE_START_RAMP (<= 100 periods) | 77.5 | 72.6 | 65.5 | 54.9 | 66.3 | 69.4 |
| CORE_START_EVEN (<= 100 periods) | 20.2 | 14.4 | 19.8 | 7.44 | 21.2 | 12.8 |
| CORE_PHASE_NOM (<= 1.5 deg) | 0.0021 | 0.271 | 0.0012 | 0.276 | 0.0048 | 0.268 |
| f at Vtune 0.6 V, code 0 / 15 [GHz] | 1.97 / 3.66 | 1.04 / 1.95 | 1.87 / 3.02 | 0.98 / 1.59 | 2.29 / 4.15 | 1.22 / 2.24 |

`make pex-check`: **22 passed, 5 failed** (`reports/spec_check.md`, source pex): CORE_BAND at every
corner, CORE_FINE at ss, CORE_PUSH at ss. That was 18 passed, 9 failed with the unshielded
bus: the phase error (3.6-3.7 deg) and the tt fine range now pass.

Before the shielded bus (same benches, 2026-12-16):

| row | tt pex | ss pex | ff pex |
|---|---|---|---|
| CORE_BAND | 0 | 0 | 0 |
| CORE_FINE [MHz] | 94.8 | 26.6 | 128 |
| CORE_PUSH [GHz/V] | 0.024 | 1.63 | 0.311 |
| CORE_PHASE_NOM [deg] | 3.71 | 3.66 | 3.59 |
| f at Vtune 0.6 V, code 0 / 15 [GHz] | 0.79 / 1.49 | 0.74 / 1.22 | 0.93 / 1.72 |

Conditions: short form (Vtune 0.3 / 0.6 / 0.9 V, 5 ps step), tt = mos_tt/27 C/1.20 V,
ss = mos_ss/res_wcs/125 C/1.08 V, ff = mos_ff/res_bcs/-40 C/1.32 V; start-up benches with the
kit mismatch models, seed 1. Schematic figures from `make sim` on the same revision. The
bench holds supply steps 50 ns and tuning steps 20 ns (docs/core_design.md, "Pushing"); the
first extracted table of this report used 15 ns steps (pushing 0.90 / 1.95 / 0.52 GHz/V).

**Read with care:** no code contains 2440 MHz after extraction, so the operating-point rows
(IDD, pushing, phase spacing) and the start-up rows are measured at the code the bench falls
back to (15, the top) and Vtune 0.6 V, i.e. at 1.95 / 1.59 / 2.24 GHz (tt/ss/ff; 1.51 / 1.22 /
1.74 GHz with the unshielded bus), not at 2.44 GHz. The ss pushing there is the ring at its
supply limit. The IDD there (1.03-1.41 mA) says a 2.44 GHz ring with this wiring would need well
over the 1.5 mA limit (f scales with I at fixed C).

![schematic vs extracted](pex_tuning.png)

**Deterministic phase error after extraction: 3.6-3.7 deg rms** (schematic 0.002 deg). The
eight spacings are the same at every corner, so the cause is geometric: at tt
50.9, 41.3, 46.1, 37.9, 44.0, 47.0, 47.2, 45.5 deg (consecutive phases in the order p1 p2 p3
p4 n1 n2 n3 n4). The C-only extraction shows the phase-node capacitances equal within 1.2 %,
so capacitance to ground alone does not explain it; the candidates are the different coupling
partners of each track (the bus order p1 n1 p2 n2 ... puts different phases side by side, and
a coupling capacitance counts by the phase difference of its two nodes) and the stage's
outp/outn asymmetry (`docs/layout.md`). Not yet traced; it has to be in the next floorplan's
budget, since CORE_PHASE_RMS (Monte Carlo) adds mismatch on top of it.

## What it would take (measured and by hand)

- **Bus pitch.** The same layout with the phase-bus pitch 0.5 -> 1.5 um and the stage channel
  pitch 0.5 -> 1.0 um (`BUS_PITCH`, `TRACK_PITCH` in `ringvco/layout.py` edited in a scratch
  copy, `make layout` + `python -m ringvco.pex extract --c-only`; an experiment, not adopted) brings each phase node from 30.8 to 22.3 fF (C-only; spread 0.6 %), the effective
  load from 42.8 to 27.7 fF (ratio 0.52 by hand) and the area from 7101 to 7988 um2. That is
  not enough: the schematic's ss top (3.05 GHz at code 15) would fall to about 1.6 GHz.
- **What the core needs** (`docs/core_rev3_study.md`, schematic with a bench-only wire load
  `--cwire`, 40 % of it between p_i and n_i): with revision 2's sizes the ss band top falls from
  3.0 GHz to 2.72 / 2.54 / 2.17 GHz at 3 / 5 / 10 fF per node, so a layout must stay at or below
  about 3 fF per node to keep a covering ss code (about 1 fF to keep the ss pushing margin). No
  resizing studied passes ss pushing at 10 fF within IDD 1.5 mA, and L 0.13 fails the Monte
  Carlo phase row. The 8-12 fF a compact floorplan might reach is not enough: the fix is a
  topology change for more ring headroom at ss (core revision 3, not started).
  The lumped bench capacitor is about 12 % optimistic against this extraction (1.285 vs
  1.154 GHz at tt, code 7, 31 fF).
- The schematic benches' phase load (`design.PHASE_LOAD`) and the hand model's `c_wire`
  (0.5 fF) did not foresee this; the model's wire term should be taken from this extraction
  in revision 3.

## Buffer (`make buf-pex`)

Extraction of the flattened `buf50` (31 devices, 383 R, 21 C after the same post-processing),
bench with the kit pad netlist at the CI corners: swing 460.2 / 362.8 / 551.9 mVpp at tt / ss /
ff (schematic 472 / 371 / 571), supply current 2.38 / 1.78 / 2.99 mA (2.39 / 1.80 / 3.00).
Both rows pass (limits 200 mVpp min, 6 mA max); the swing loses 2-3 %: the output node is the
pad and its 50-ohm load, and the layout's own capacitance is small beside them.

## Not done

- The divide-by-4 and the analog mux are not extracted (the mux has no layout).
- Phase noise and Monte Carlo on the extracted core: not run (the core fails its band first).
- Only the short form at tt/ss/ff; sf/fs and the full form not run after extraction.

## Shielded phase bus (2026-12-16)

**Cause of the 3.7 deg phase error: the bus's neighbour pattern.** The bus had its phase
tracks in the order p1, n1, p2, n2, ... with a vss shield beyond each outer track. A track's
Miller-weighted load from a neighbour is (1 - cos dphi) times its coupling: 2x for its own
complement, 1.71x for the 135 deg neighbour, 1x for a shield. So the inner tracks carried
3.71 neighbour units and the outer tracks (p1, n4) 3.0.

Now a vss shield runs between every two phase tracks (`ringvco/layout.py`). Every node has vss on both sides. The same pitch is kept, so the bus is
4 um taller at the 0.5 um pitch (7101 to 7411 um2); at the adopted 0.8 um pitch the core is
7838 um2. The matched-routing check now also requires
a shield on both sides of every track. `tests/test_layout.py` removes the inner shields from
a copy of the ring's GDS and the check fails; the copy with its shields kept passes.

| C-only extraction, p1 | before | shielded, 0.5 um pitch | shielded, 0.8 um pitch (adopted) |
|---|---|---|---|
| total [fF] | 30.8 | 32.3 | 24.9 |
| to n1 [fF] | 11.45 | 3.97 (3.3 of it inside the stage) | 4.13 |
| to vss [fF] | 10.2 | 18.3 | 9.6 |
| effective, (1 - cos dphi) weighted [fF] | 42.8 | 36.6 | 29.1 |
| spread of the 8 totals | 1.2 % | 1.2 % | 1.6 % |
| core area [um2] | 7101 | 7411 | 7838 |

At the 0.8 um pitch the drops are longer (17.6 um against 9.6 um) because the bus is taller.
What is left of the phase-weighted part (17.6 of 29.1 fF) is the stage's own outp/outn
coupling (3.3 fF, counted twice) and neighbouring drops of other nodes (about 1-2.4 fF each).

One-off checks on the RC extraction (tt, 27 C, 1.20 V, code 15, Vtune 0.6 V, through
`benches.op_point`; the full `make pex` run is in "Results" above):

| | before | shielded, 0.5 um | shielded, 0.8 um |
|---|---|---|---|
| f [GHz] | 1.51 | 1.765 | 1.963 |
| spacing error [deg rms] (limit 1.5) | 3.71 | 0.24 | 0.27 |
| pushing [GHz/V] | - | 0.03 | 0.04 |

The band is still far away: 1.77 GHz at the top code against 2.40-2.48 GHz.

## Bus over the stages (2026-12-16)

The ring cell has a second floorplan, `over` (`ringvco/layout.py`, `RING_PLAN`; layout and
checks in `docs/layout.md`, "ring, bus over the stages"): the eight phase tracks on metal5
directly over the four abutted stages, in two halves mirrored about the stages' pin row,
a metal5 vss shield between every two tracks (1.2 um pitch, 0.94 um gaps), and three 9.2 um
metal4 drops per node. The tables above (bus below the stages, `row`) are kept for comparison.

**Hand estimate before drawing** (Magic's own coefficients from the kit's extraction deck:
sidewall coupling = k / (gap + offset); metal3 37.7 aF/um / (s - 0.045 um), about 195 aF/um
at 0.24 um; metal5 53.1 / (s + 0.021); fringe to substrate about 30 aF/um per edge, counted
up to 8 um away). Per node: a 40 um metal5 track with vss at 0.94 um on both sides,
2 x 55 aF/um x 40.3 um = 4.5 fF; three 9.2 um drops at about 60 aF/um, 1.7 fF, plus about
2 fF of drop-to-drop coupling (pins 0.94-1.73 um apart); about 0.5 fF over the stage wiring.
About 8.5 fF effective of routing against 17.4 fF before, so 29.1 -> about 20 fF per node, not
15. Frequency by the hand model of "Hand check" above: f_pex/f_sch = 29.5/(29.5 + 20) =
0.60 against 0.50 for 29.1 fF, i.e. about 2.2 GHz at the tt top code against 1.95 GHz.
The band (2.40 GHz at ss) stays out of reach.

**The target of 15 fF effective per node is below what the stage cell alone puts on a
node.** The earlier breakdown ("Where the 29.1 fF of p1 sits", docs/core_rev3_study.md)
counted the stage only in its output role (11.7 fF). A phase node is also the main input of
the next stage and the feed-forward input of the one after. Summing the stage cell's own
C-only extraction over all three roles with each partner's phase (`ringvco.layout.ring_conn`,
`pex.effective_wire_cap` weights) gives **15.4 fF effective (11.0 fF total) on each p node and
15.6-15.8 fF (11.4 fF total) on each n node** before any ring wiring. The stage is frozen for
this work, so no ring floorplan can reach 15 fF; the routing share is what a floorplan can
cut: 13.7 fF (row) -> 8.4 fF (over), -39 %.

Measured, capacitance-only extraction of the ring cell alone (`python -m ringvco.pex
ring-caps both`, flattened, Magic 8.3.629; -> `build/pex/ring_caps_{row,over}.json`; ~8 s each):

| C-only, ring cell alone [fF] | p1 | p2 | p3 | p4 | n1 | n2 | n3 | n4 | mean | spread |
|---|---|---|---|---|---|---|---|---|---|---|
| total, bus below (row) | 24.92 | 24.88 | 24.87 | 24.97 | 25.34 | 25.22 | 25.22 | 25.16 | 25.07 | 1.9 % |
| total, bus over (over) | 19.05 | 18.96 | 18.94 | 18.89 | 19.15 | 19.02 | 18.89 | 19.07 | 19.00 | 1.4 % |
| effective, row | 29.08 | 29.06 | 29.05 | 28.83 | 29.21 | 29.25 | 29.25 | 29.31 | 29.13 | 1.7 % |
| effective, over | 23.91 | 23.79 | 23.78 | 23.62 | 23.92 | 23.85 | 23.64 | 23.87 | 23.80 | 1.2 % |

Mean parts (effective = quiet + phase-weighted): row 11.5 + 17.6 fF, over 9.4 + 14.4 fF
(raw coupling to other phase nodes 13.6 -> 9.6 fF). The extraction of the whole `vco_core`
(`make pex-extract`) gives the same: C-only 18.86-19.11 fF, spread 1.3 %, effective
23.6-23.9 fF; RC view 20.4-21.0 fF (3.2 %; 6.5 % before, the RC view's split of the lumped
values, see "Phase-node capacitance" above).

So the effective wiring per node falls by 18 % (29.1 -> 23.8 fF), the routing part by 39 %;
**not the 2x asked for.** What was tried on the way, each a ring-level C-only extraction:

| variant | mean effective [fF] | total spread |
|---|---|---|
| tracks the full ring width, shield straps at the left end | 24.4 | 3.4 % |
| 0.9 / 1.6 / 2.0 um pitch (same) | 25.9 / 23.9 / 24.0 | 2.6 / 4.3 / 4.8 % |
| straps at every stage boundary (x = 0, W .. 4W), full-width tracks, all 70 half assignments | 23.9-25.1 | 2.0-5.0 % |
| tracks 34.2 um (longest pin span), p1 p4 n1 n4 up, straps at the boundaries | 23.7 | 2.4 % |
| the same, straps 0.8 um left of the boundaries (adopted) | 23.8 | 1.4 % |

A wider pitch trades shield coupling for drop length and gains little past 1.2 um. The
total spread is set mostly by the stage cell: its n nodes carry 0.37 fF more than its p
nodes (outn runs beside the input-pad row). The adopted strap position puts the vss straps
1.3 um from every outp drop and 2.9 um from every outn drop (stage 1's outn has none: its
strap would fall outside the ring, where vco_core drops the ring rails), which gives the p
nodes that difference back; it is a geometric trim, measured, not a change of the matched routing
(tracks, drops and gaps stay identical for all nodes).

### Results: bus over the stages vs the shielded bus below them (`make pex`, `make pex-check`)

`ADRO_RING_PLAN=over make pex` (2026-12-16, run on 3 cores, 46 min wall on a loaded machine),
same benches and conditions as "Results" above (short form, tt = mos_tt/27 C/1.20 V,
ss = mos_ss/res_wcs/125 C/1.08 V, ff = mos_ff/res_bcs/-40 C/1.32 V). Schematic figures from
the table above (same schematic). Old = the shielded bus below the stages.

| row (limit) | tt sch | tt pex old | tt pex **over** | ss sch | ss pex old | ss pex **over** | ff sch | ff pex old | ff pex **over** |
|---|---|---|---|---|---|---|---|---|---|
| CORE_BAND (>= 1 code) | 2 | 0 | **0** | 2 | 0 | **0** | 3 | 0 | **1** |
| CORE_OVERLAP (>= 30 %) | 60.0 | 58.9 | 59.0 | 55.5 | 53.5 | 53.7 | 62.5 | 62.1 | 62.1 |
| CORE_FINE (>= 100 MHz) | 323 | 123 | 133 | 211 | 34.2 | **37.6** | 382 | 165 | 179 |
| CORE_KVCO_RATIO (<= 2) | 1.05 | 1.21 | 1.20 | 1.07 | 1.02 | 1.02 | 1.02 | 1.14 | 1.13 |
| CORE_IDD (<= 1.5 mA) | 0.733 | 1.26 | 1.26 | 0.766 | 1.03 | 1.03 | 0.708 | 1.41 | 1.41 |
| CORE_PUSH (<= 1.5 GHz/V) | 0.303 | 0.036 | 0.037 | 0.518 | 2.11 | **2.30** | 0.220 | 0.399 | 0.434 |
| CORE_START_RAMP (<= 100 periods) | 77.5 | 72.6 | 79.9 | 65.5 | 54.9 | 57.7 | 66.3 | 69.4 | 77.7 |
| CORE_START_EVEN (<= 100 periods) | 20.2 | 14.4 | 15.1 | 19.8 | 7.44 | 7.19 | 21.2 | 12.8 | 14.4 |
| CORE_PHASE_NOM (<= 1.5 deg) | 0.0021 | 0.271 | 0.226 | 0.0012 | 0.276 | 0.232 | 0.0048 | 0.268 | 0.223 |
| f at Vtune 0.6 V, code 0 / 15 [GHz] | 1.97 / 3.66 | 1.04 / 1.95 | 1.14 / 2.13 | 1.87 / 3.02 | 0.98 / 1.59 | 1.08 / 1.74 | 2.29 / 4.15 | 1.22 / 2.24 | 1.33 / 2.44 |

`make pex-check` (`reports/spec_check.md`, source pex): **23 passed, 4 failed** (22 / 5 with the bus
below the stages): CORE_BAND at tt and ss, CORE_FINE at ss, CORE_PUSH at ss. The ff band now
has one code (15) that contains 2440 MHz (2.35-2.53 GHz over Vtune 0.3-0.9 V), so the ff
operating-point rows are at 2.45 GHz; at tt and ss the bench still falls back to code 15 at
Vtune 0.6 V (2.14 / 1.74 GHz), as before. The ss pushing (2.30 GHz/V) is measured there, at a
higher frequency than before (1.74 against 1.59 GHz), with the ring at its supply limit.

Rerun on the merged tree (2026-12-16, same extraction, short form, CI corners): the benches
now fail CORE_IDD, CORE_PUSH and CORE_PHASE_NOM by name at a corner where no trim code holds
2440 MHz, because those rows are defined at 2.44 GHz and the fallback point is not that
(`benches.off_centre`; planted in `tests/test_bench_settling.py`). What the fallback point reads
stays in the message: IDD 1.26 / 1.03 mA, pushing 0.04 / 2.30 GHz/V, phase error 0.23 / 0.23
deg at tt / ss. `make pex-check`: **18 passed, 9 failed** (CORE_BAND tt, ss; CORE_FINE ss;
CORE_IDD, CORE_PUSH, CORE_PHASE_NOM tt, ss). Every other figure is as in the table above
within the run-to-run spread (fine range tt 133 MHz; code 15 spans 2.07-2.20 / 1.72-1.75 /
2.35-2.53 GHz over Vtune 0.3-0.9 V at tt / ss / ff). 20 min on 4 cores of the loaded machine.

The top code rises 9 % at every corner (tt 1.95 -> 2.13 GHz; the hand estimate above said
about 2.2), the phase error after extraction falls from 0.27 to 0.23 deg rms (the 8 spacings
44.5-45.3 deg at every corner), start-up stays well inside its limit. **The band is still
not reached at tt and ss**: the tt top code is 11 % short of 2.40 GHz and the ss top code 28 %.
With the stage's own 15.4-15.8 fF effective per node left, no ring floorplan closes that;
the core needs more ring headroom (core revision 3, docs/core_rev3_study.md) or a stage
cell with less internal coupling (its outp/outn tracks at 0.5 um: 6.6 fF effective).

The new floorplan is the default (`RING_PLAN = "over"`): DRC (kit, no density, and Magic),
LVS (with sizes and finger counts), guard ring and the matched-routing check are clean for
`ring` and `vco_core`, and no extracted row got worse in pass/fail terms (one more passes).
`ADRO_RING_PLAN=row` builds the previous floorplan.
