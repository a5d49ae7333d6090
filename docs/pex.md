# Parasitic extraction of the core and the buffer (post-layout re-simulation)

Module `ringvco/pex.py`; `make pex` (core: extraction + the core benches, short form, tt/ss/ff
of `spec/corners.csv`), `make pex-check` (-> `reports/spec_check_pex.md`), `make buf-pex`
(buffer). `make check` runs both and holds the `pex` rows against the table.
Results: `build/results/pex.csv`, `build/results/buf50_pex.csv` (rows `id,corner,pex,value`),
phase-node capacitances in `build/pex/phase_caps_rc.json` and, from the capacitance-only
extraction (`python -m ringvco.pex extract --c-only`, also run by `make pex-extract`),
`build/pex/phase_caps_c.json`.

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
   `as/ad/ps/pd` from the drawn diffusion. `pre_layout` stays at the model default 1: the PSP
   cards then keep the gate-to-contact fringe (`cfrw`) that Magic does not extract.
3. Post-processing (`ringvco.pex.postprocess`), each step because of a measured problem:
   - **Capacitance double count.** With `ext2spice extresist on`, Magic 8.3.629 writes each net's
     lumped capacitances on the net's main node AND extresist's own distributed substrate
     capacitances on the resistor sub-nodes (`net.tN`, `net.nN`). Phase node p1 then totals
     51.5 fF, against 30.8 fF in a capacitance-only extraction of the same layout. The 739
     distributed copies are dropped; the lumped ones (p1: 34.0 fF, 10 % above the C-only
     figure) stay. `tests/test_pex.py` checks that no copy is left.
   - **Floating dummies.** 35 nets have no DC path (gate-poly dummies, resistor dummy strips).
     At ss the operating point then needed minutes of gmin and source stepping (8 min of wall
     time per bench on the loaded machine; 2.5 s after the fix). Each gets 1 TOhm to vss.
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

`make pex-check`: **22 passed, 5 failed** (`reports/spec_check_pex.md`): CORE_BAND at every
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

Now a vss shield runs between every two phase tracks (`ringvco/layout.py`,
SHIELD_EVERY_TRACK). Every node has vss on both sides. The same pitch is kept, so the bus is
4 um taller at the 0.5 um pitch (7101 to 7411 um2); at the adopted 0.8 um pitch the core is
7838 um2. The matched-routing check now also requires
a shield on both sides of every track. `tests/test_layout.py` plants the old bus and the
check fails.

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
