# Core revision 3: sizing study with a realistic wire load on the phase nodes

Status (2026-12-16, second pass): **no sizing passes every core row with 10 fF of wire per
phase node.** The first pass below blamed the ss pushing. That was wrong: its pushing was
the replica loop's transient after a 15 ns supply step, not the static pushing (the bench is
fixed; docs/core_design.md, "Pushing"). With settled steps the pushing passes with margin.
The binding rows are now the ss band (ring speed at the rail) and the Monte Carlo phase
spacing. Nothing in `ringvco/design.py` CORE was changed; the revision-2 sizes stay.

## Second pass: settled pushing (2026-12-16)

Short form, CI corners: tt = mos_tt/res_typ/27 C/1.20 V, ss = mos_ss/res_wcs/125 C/1.08 V,
ff = mos_ff/res_bcs/-40 C/1.32 V. Pushing held 50 ns per supply step. Monte Carlo: seeds
1-30, started from the even mode, at each variant's own centring code and Vtune. Values are
tt / ss / ff. FAIL is in bold.

| variant | wire, p-n share | band codes | fine MHz | IDD mA | PUSH GHz/V | ramp start | MC rms tt / ss [deg] |
|---|---|---|---|---|---|---|---|
| rev. 2 (2/3, L 0.15, latch 0.25, wsrc 144) | 0 | 2 / 2 / 3 | 323 / 211 / 382 | 0.73 / 0.77 / 0.71 | 0.30 / 0.52 / 0.22 | 77 / 66 / 66 | 1.42 / 1.24 (earlier run) |
| rev. 2 | 8 fF, 0.2 | 1 / **0** / 2 | 218 / **53** / 282 | 1.00 / 1.04 / 0.95 | 0.25 / (no ss code) / 0.15 | 78 / 45 / 67 | - |
| C2: 3/4.5, L 0.15, latch 0.25, wsrc 288, wref 48 | 10 fF, 0.4 | 1 / **0** / 2 | 223 / **55** / 286 | 1.38 / 1.49 / 1.30 | 0.26 / (no ss code) / 0.02 | 84 / 69 / 71 | - |
| J: 3/4.5, L 0.13, latch 0.18, wsrc 360, wref 60 | 10 fF, 0.4 | 1 / 1 / 2 | 264 / 160 / 329 | 1.23 / 1.31 / 1.18 | 0.32 / 1.00 / 0.22 | 66 / 96 / 62 | first pass: 10 of 30 seeds stuck in the even mode |
| J25k: J with latch 0.25 | 10 fF, 0.2 | 1 / 1 / 2 | 261 / 162 / 325 | 1.25 / 1.33 / 1.19 | 0.32 / 0.99 / 0.22 | 65 / 94 / 60 | **1.67** / 1.33 |
| L25k: 4/6, L 0.13, latch 0.25, wsrc 288, wref 36 | 10 fF, 0.2 | 2 / 1 / 3 | 287 / 201 / 357 | 1.48 / **1.58** / 1.42 | 0.35 / 0.55 / 0.20 | 77 / 93 / 52 | **1.59** / 1.25 |

"No ss code": no code holds 2440 MHz at ss, so the bench falls back to its top code. Its
pushing there (2.9-3.1 GHz/V) is the ring at the supply limit, not a centring point. All
variants keep the nominal phase error under 0.004 deg. None stuck in the even mode with
latch 0.25.

What this says:

- **Pushing is not binding.** With the settled bench, every variant that covers the band
  pushes 0.2-1.0 GHz/V.
- **At L = 0.13 every bench row passes at 10 fF (J, J25k), but the Monte Carlo row fails at
  tt:** 1.67 deg at 3/4.5 um and 1.59 deg at 4/6 um, against 1.5. The 4/6 um sizing also
  exceeds IDD at ss (1.58 mA). Closing the phase row at L = 0.13 would need about twice the
  gate area again: more current and more node capacitance.
- **At L = 0.15** (revision 2 passes the phase row there) the ss band is the limit. C2
  (3/4.5 um, 10 fF) tops out at 2.436-2.492 GHz at code 15 and covers no code. Revision 2
  at 8 fF (p-n share 0.2) tops out at 2.34-2.39 GHz.

### The replica loop in triode (why the ss top is lower than the stage allows)

Probe: ss, J at 10 fF, code 8, Vtune 0.7 V. The replica OTA held x (the reference drain)
9-44 mV off the ring rail vr, and the offset moved with VDD. There are two reasons:

1. **Positive feedback through vr.** A rise in x lowers MREF's Vds. vbp then falls to keep
   the reference current, the ring current rises and vr rises after x. With the sources in
   triode, vr follows x by k = 24 g_ds / (24 g_ds + g_ring), about 0.85. The loop gain is
   therefore the OTA's gain times (1 - k).
2. **Headroom.** The OTA's output gc must sit at x - Vsg(MC), about 0.45 V at ss. Its tail
   sits at vr - Vgs(input), 0.35-0.45 V. The output device MIB is then near triode and the
   gain collapses.

With an ideal high-gain OTA in its place (bench-only behavioural source, experiment only,
80 ns steps), the static pushing at ss fell from 1.12 to -0.37 GHz/V for J. C2's ss top
(code 15, Vtune 0.9 V) rose from 2.50 to 2.70 GHz, because vr rose from 1.010 to 1.046 V.

**Two-stage prototype** (not adopted; the patch is described here, not in the repo). The
circuit: NMOS pair 2/1 um; PMOS mirror 8/0.5 um; a PMOS common-source second stage 16/0.5 um
with a 16/1 um sink from vbn; a Miller NMOS capacitor 4/4 um with 2 um of rhigh in series.
It held x within 1-13 mV of vr. The results:

- C2's ss top rose to 2.60 GHz.
- Revision 2's static pushing became -0.02 / -0.40 / +0.34 GHz/V at ss / tt / ff.
- It fails on recovery. The structure forces x >= vbp, because MC's drain is vbp. Wherever
  vr < vbp (tt low codes, ff), the OTA rails (gc = 0 V, o1 near VDD). After a Vtune step
  out of that region it took about 50 ns to recover (tt, code 0). With a smaller Miller
  capacitor or more current it recovered faster but overshot by 4-8 % (ff, code 10).
- A replica that keeps regulating there needs a different structure. Options: the OTA
  driving vbp directly (range 0.5-0.95 V; a single stage is stable into the 3 pF gate
  load), or a level shift between MC's drain and vbp. Not built.

### Layout probe: latch pair at the stage centre (not adopted)

The idea: move the latch devices to the middle of the stage so that outp and outn run side
by side over two columns only. Result: p1-n1 coupling fell from 11.45 to 10.36 fF. But the
ring's metal4 drops now cross more stage wiring. The effective (phase-weighted) wire
capacitance rose from 42.8 to 44.9 fF (C-only extraction). Most of the node capacitance
is the 40 um phase bus. Its p_i and n_i tracks are neighbours (PHASES order p1, n1, p2, ...):
8.6 fF per neighbour. The stage's own 7.9 fF is second.

### Next steps this points to

Done since (docs/pex.md, "Shielded phase bus"): a vss shield between every two bus tracks
at a 0.8 um pitch. The effective wiring is now 29.1 fF per node, from 42.8, and the
deterministic phase error is gone. The next steps below remain.

Where the 29.1 fF of p1 sits now. C-only extraction, effective = coupling x (1 - cos dphi);
the stage part is from the stage-cell extraction (outp couples to outn 3.29, to inn 0.81 and
to skn 0.80 fF, and to vss 1.41 and vr 1.51 fF):

| part | to quiet nets [fF] | to other phases, effective [fF] | sum [fF] |
|---|---|---|---|
| inside the stage | 2.9 | 8.8 (6.6 of it outp-outn) | 11.7 |
| bus tracks and drops | 8.6 | 8.8 (drops side by side: n3 2.4, p3 2.3, n2 1.3 raw) | 17.4 |

So a 2 x 2 floorplan that only halves the track length gains about 4 fF. The bus is shielded
now, and the three 17.6 um drops per node are the larger outside term. Two options remove
most of it: a bus directly over the stages (drops become via stacks, with a metal4 vss plane
between the bus and the stage wiring), or drops between vss shields without crossing the
metal3 bus. Neither has been drawn. Inside the stage, the outp/outn tracks at 0.5 um
(3.3 fF) are the largest single term. A shield between them was tried: it cut p1-n1 from
4.13 to 3.03 fF, but the taller channel lengthened every drop, and the effective total did
not fall (29.1 -> 29.4 fF). Not adopted.

1. Floorplan: a 2 x 2 ring (stages 1-2 above and 4-3 mirrored below a central channel). This
   shortens every phase track from 4 to about 1-2 stage widths, with no p_i/n_i neighbours.
   Estimate: 12-17 fF effective per node against 43-45 today. Not drawn.
   Update (2026-12-16): the bus over the stages was drawn instead and is the default:
   23.8 fF effective per node against 29.1 (C-only), top code 2.13 / 1.74 GHz at tt / ss.
   The stage cell alone puts 15.4-15.8 fF effective on each node once its input roles are
   counted too (the table above counts the output role only), so 12-17 fF was not reachable
   with this stage (docs/pex.md, "Bus over the stages"; docs/layout.md on the 2 x 2 ring).
2. A replica that regulates in triode without railing (above): worth about 4-8 % of ss top.
3. With both, an L = 0.15 sizing between revision 2 and C2 may cover the band at ss. This is
   a hand estimate only: C2's ss top moves from 2.49 to about 2.6-2.7 GHz at 10 fF with a
   good replica.

The first pass follows unchanged. **Its pushing figures are the transient ones**, and so is
its conclusion that pushing binds.

## Why

A Magic extraction of the laid-out revision-2 core (`build/layout/vco_core`) adds about 31 fF
to each phase node. For p1 that is 11.5 fF of coupling to n1, 10.2 fF to vss, and the rest
inside the stage. The schematic's own node capacitance is about 23 fF, and the hand model had
assumed 0.5 fF of wire. Post-layout the tt band is 0.72-0.86 GHz at code 0 and 1.10-1.22 GHz
at code 7 (27 C, 1.2 V, Vtune 0.3/0.6/0.9 V). Widening the bus pitch brings this only to
about 22 fF, and a compact floorplan might reach about 8-12 fF. This study therefore sizes
for **C_wire = 10 fF** and checks **15 fF**.

## Bench option (bench only, never in the schematic)

`ringvco.benches` (and `ringvco.mc`, which builds its decks through it) add an ideal
capacitor `(1-k) C_wire` from every phase node p_i, n_i to vss, and `k C_wire` between p_i
and n_i. `design.BENCH_WIRE = {"c_wire": 0.0, "k_couple": 0.4}` is the default: 0 reproduces
the signed-off schematic. `--cwire FF` overrides it, for example
`python -m ringvco.benches --corners ci --form short --cwire 10` or
`python -m ringvco.mc --runs 30 --cwire 10`. C_wire is the total per node, coupling
included. p_i and n_i swing in opposition, so the coupling part counts about twice: the
node sees about (1+k) C_wire, i.e. 14 fF for C_wire = 10 fF.

Variants are built by `python -m ringvco.rev3 {quick|bench} NAME --cwire 10 --set key=val ...`.
It writes their schematics and netlists into `build/rev3/NAME/`, never into `xschem/`.

**Sanity check against the extraction.** Revision-2 sizes at tt, 27 C, 1.2 V. f in GHz at
Vtune 0.3 / 0.6 / 0.9 V:

| C_wire per node | code 0 | code 7 | I at code 7 |
|---|---|---|---|
| 0 (schematic) | 1.810 / 1.966 / 2.152 | 2.730 / 2.859 / 3.011 | 0.84-0.96 mA |
| 31 fF, 40 % coupling | 0.806 / 0.878 / 0.962 | 1.226 / **1.285** / 1.355 | same |
| extracted layout (for comparison) | 0.72-0.86 | 1.10-1.22 | - |

The lumped 31 fF reproduces the collapse to within +12 % (1.29 vs about 1.15 GHz at code 7,
0.6 V). The extraction also carries source/drain and stage-internal parasitics and rail
resistance, which the bench does not. A lumped C_wire is therefore slightly optimistic, and
the budget below should be read as "extracted C per node".

## Hand analysis

`python -m ringvco.rev3 hand` prints the scaling below. It is anchored on revision 2 and the
kit extraction at L = 0.15 (tt Cgg 1.70 / 1.51 fF/um n/p, Cdd 0.91 / 0.74 fF/um).

- Node capacitance: C_node = (Cgg·L/0.15 + Cdd)_n wn + (...)_p wp, times (1 + ff + latch),
  plus 2 fF of phase load, plus (1 + k) C_wire. Revision 2: 28.9 fF (the model's figure; the
  extraction quotes about 23 fF of device capacitance).
- Frequency: f = I / (8 C_node V_R (1+s)). At ss (125 C, 1.08 V) the rail cannot rise above
  VDD minus the source drop, so the band top is set by the stage's speed at that rail:
  f_top,ss ≈ 3.0 GHz × drive / (C_node / 28.9 fF). drive scales with width, (0.15/L)^0.5,
  the feed-forward/latch weighting ((1-latch) + 1.5 ff) and the source headroom
  ((wsrc per unit width)^0.15). The L and headroom exponents are fitted to variants D/E and
  E2/G2. The scaling is 3-8 % optimistic against the benches.
- Current: IDD(2.44 GHz) ≈ 22 uA/fF × C_node × (V_R / V_R,rev2) + 0.10 mA of bias.
- **Constraints.**
  - IDD ≤ 1.5 mA gives C_node ≲ 60 fF.
  - Covering 2.40-2.48 GHz at ss with ≥ 100 MHz of fine range on the compressing top codes
    needs f_top,ss ≳ 2.65 GHz.
  - Pushing ≤ 1.5 GHz/V at ss needs the 2.44 GHz point at or below about 0.80 of f_top,ss,
    i.e. f_top,ss ≳ 3.05 GHz. Revision 2 sat at 0.81 and measured 1.44 GHz/V. The variants
    below give 2.4 GHz/V at 0.86, 2.8 at 0.88 and 3.9 at 0.95.
  - Overlap ≥ 30 % holds everywhere (the step-to-span ratio of the DAC does not change); the
    ring ratio must grow about as C_node does, to keep the band in the codes.

Scaled hand figures (ss top and the 2.44/top ratio; IDD at 2.44 GHz), wn/wp = 1:1.5, ff 1:

| C_wire | L | wn/wp | latch | wsrc | C_node [fF] | f_top,ss [GHz] | 2.44/top | IDD [mA] |
|---|---|---|---|---|---|---|---|---|
| 10 | 0.15 | 2/3 | 0.25 | 144 | 42.9 | 2.06 | 1.19 | 1.23 |
| 10 | 0.15 | 3/4.5 | 0.25 | 216 | 56.4 | 2.35 | 1.04 | 1.49 |
| 10 | 0.13 | 2.5/3.75 | 0.18 | 288 | 45.7 | 2.87 | 0.85 | 1.12 |
| 10 | 0.13 | 3/4.5 | 0.18 | 360 | 51.7 | 3.06 | 0.80 | 1.21 |
| 10 | 0.13 | 4/6 | 0.18 | 480 | 63.6 | 3.32 | 0.73 | 1.42 |
| 15 | 0.13 | 3/4.5 | 0.18 | 360 | 58.7 | 2.70 | 0.90 | 1.45 |
| 15 | 0.13 | 4/6 | 0.18 | 480 | 70.6 | 2.99 | 0.82 | 1.64 |

By hand, then: at L = 0.15 no width reaches the band at ss within 1.5 mA. At L = 0.13 there
is a narrow window at 10 fF (wn 3-4 um, IDD 1.2-1.45 mA). There is none at 15 fF, where the
pushing position and IDD ≤ 1.5 mA exclude each other. The simulations below close even the
10 fF window.

## Simulated variants (C_wire = 10 fF, k = 0.4; schematic; short form, 5 ps)

Corners: tt = mos_tt/res_typ/27 C/1.20 V, ss = mos_ss/res_wcs/125 C/1.08 V,
ff = mos_ff/res_bcs/-40 C/1.32 V. Sizes not listed are revision 2: ff 1.0, latch at L 0.13,
lsrc 0.2, DAC and V-to-I unchanged. Source fingers are 12 um. The ring ratio is
4 wsrc / wref.

Quick runs: ss, code 15, Vtune 0.3 / 0.6 / 0.9 V (the top of the ss band):

| var | L | wn/wp | latch | wsrc (ratio) | f [GHz] | I [mA] |
|---|---|---|---|---|---|---|
| A (rev. 2) | 0.15 | 2/3 | 0.25 | 144 (16) | 2.127 / 2.150 / 2.172 | 1.02-1.05 |
| C | 0.15 | 3/4.5 | 0.25 | 216 (24) | 2.425 / 2.448 / 2.474 | 1.47-1.52 |
| D | 0.13 | 2/3 | 0.25 | 180 (20) | 2.455 / 2.474 / 2.495 | 1.15-1.18 |
| E | 0.13 | 2/3 | 0.25 | 288 (32) | 2.628 / 2.636 / 2.646 | 1.26-1.27 |
| B | 0.13 | 3/4.5 | 0.25 | 216 (24) | 2.648 / 2.681 / 2.717 | 1.54-1.60 |
| F | 0.13 | 2.5/3.75 | 0.25 | 240 (26.7) | 2.694 / 2.712 / 2.732 | 1.44-1.47 |
| G | 0.13 | 2.5/3.75 | 0.18 | 240 (26.7) | 2.785 / 2.803 / 2.824 | 1.42-1.45 |
| H | 0.13 | 3/4.5 | 0.25 | 288 (32) | 2.852 / 2.870 / 2.892 | 1.70-1.74 |

Whole short-form bench set (`python -m ringvco.rev3 bench`, CI corners tt/ss/ff). FAIL is in
bold. The IDD/PUSH point is the bench's centring code and Vtune: its f_op is 2.47-2.50 GHz,
up to 2.5 % above 2.44 GHz, so IDD is slightly high.

| var | sizes (L 0.13) | corner | codes covering | overlap % | fine MHz | KVCO ratio | IDD mA | PUSH GHz/V | ramp / even start [periods] | ss top (code 15, 0.9 V) |
|---|---|---|---|---|---|---|---|---|---|---|
| E2 | 2/3, latch 0.25, wsrc 288, wref 48 (24) | tt | 2 | 52.2 | 264 | 1.40 | 1.07 | 1.27 | 69.7 / 39.1 | |
| | | ss | **0** | 46.5 | **45** | 1.14 | 1.13 | **3.95** | 76.6 / 3.0 | 2.58 GHz |
| | | ff | 2 | 57.5 | 354 | 1.32 | 1.03 | 1.37 | 66.5 / 43.0 | |
| G2 | 2.5/3.75, latch 0.18, wsrc 288, wref 48 (24) | tt | 2 | 53.2 | 268 | 1.41 | 1.14 | 1.10 | 62.3 / 38.6 | |
| | | ss | 1 | 47.7 | 120 | 1.28 | 1.20 | **2.81** | 89.7 / 21.5 | 2.79 GHz |
| | | ff | 2 | 58.1 | 337 | 1.27 | 1.08 | 1.32 | 56.8 / 39.0 | |
| J | 3/4.5, latch 0.18, wsrc 360, wref 60 (24) | tt | 1 | 51.7 | 237 | 1.43 | 1.25 | 1.21 | 65.8 / 40.0 | |
| | | ss | 1 | 46.1 | 142 | 1.38 | 1.33 | **2.38** | 95.5 / 31.7 | 2.84 GHz |
| | | ff | 2 | 57.3 | 302 | 1.32 | 1.20 | 1.49 | 61.8 / 41.3 | |
| K | as J, wsrc 432, wref 72 (24) | tt | 1 | 50.3 | 233 | 1.49 | 1.26 | **1.51** | 84.7 / 48.5 | |
| | | ss | 1 | 44.7 | 141 | 1.41 | 1.33 | **2.51** | **101.3** / 34.7 | 2.85 GHz |
| | | ff | 2 | 56.3 | 296 | 1.37 | 1.20 | **1.80** | 80.4 / 50.4 | |
| L | 4/6, latch 0.18, wsrc 288, wref 36 (32) | tt | 2 | 53.2 | 272 | 1.39 | 1.48 | 1.07 | 59.8 / 36.9 | |
| | | ss | 1 | 47.7 | 179 | 1.38 | **1.56** | **1.92** | 94.0 / 34.3 | 3.05 GHz |
| | | ff | 2 | 58.1 | 339 | 1.28 | 1.40 | 1.36 | 53.3 / 37.5 | |

Nominal phase spacing (CORE_PHASE_NOM) is at most 0.004 deg in every variant.

**Monte Carlo** (`ringvco.mc` machinery; tt, 27 C, 1.2 V; seeds 1-30; start from the forced
even mode; the centring code and Vtune of each variant's bench; C_wire 10 fF):

| variant | latch | p-n coupling k | seeds left in the even mode | spacing error rms (oscillating seeds) | worst | f mean |
|---|---|---|---|---|---|---|
| J (3/4.5, L 0.13), code 6, 0.665 V | 0.18 | 0.4 | **10 of 30** | 1.82 deg | 4.87 deg | 2.457 GHz |
| J, same, coupling moved to vss | 0.18 | 0 | 1 of 30 (seed 26, another mode) | 1.54 deg | 4.15 deg | 2.608 GHz |
| J25 = J with latch 0.25 (J's code/Vtune) | 0.25 | 0.4 | 0 of 30 | **1.80 deg** | 4.60 deg | 2.346 GHz |
| L (4/6, L 0.13), code 4, 0.749 V | 0.18 | 0.4 | **7 of 30** | 1.64 deg | 4.46 deg | 2.446 GHz |

Limit 1.5 deg. A seed "left in the even mode" oscillates with p_i and n_i together: the
differential amplitude is 29 mV and the 8 spacings are about 270 deg. The row then FAILS by
name. The nominal even-mode bench (seed 1) had escaped in 37-40 periods (revision 2: 20).

Two findings:

- **The p_i-n_i coupling is a start-up hazard, not only a load.** It loads the differential
  mode about twice and the even mode not at all, so it weakens exactly what the latch must
  favour. Moving the same 10 fF to vss cut the even-mode seeds from 10 to 1. Latch 0.25 holds
  all 30 seeds against 40 % coupling; latch 0.18 does not (G2, J, K and L all have 0.18).
- **L = 0.13 fails the phase row even at 1.5-2x width.** The error is 1.80 deg at 3/4.5 um
  with latch 0.25 and 1.64 deg at 4/6 um (oscillating seeds). That matches revision 1's
  1.81 deg: the higher rail under the wire load did not buy enough Vov. So the drive needed
  for ss cannot come from a shorter channel.

## What the numbers say

1. **Pushing at ss is the binding row**, not the band. With 10 fF, every variant that covers
   the band at ss has its 2.44 GHz point at 0.80-0.88 of the ss band top. Pushing there is
   1.9-2.8 GHz/V at ss against the 1.5 limit. Revision 2 sat at 0.81 and gave 1.44.
   Widening until pushing would pass runs into IDD first. The widest variant, L (4/6 um at
   L 0.13), reaches 3.05 GHz at the ss top, but it pushes 1.92 GHz/V and draws 1.56 mA at
   ss (f_op 2.494 GHz; about 1.53 mA scaled to 2.44 GHz). Both are over the limits.
   Extrapolating J → L, pushing would reach 1.5 GHz/V at an ss top of about 3.3 GHz, i.e.
   about 5/7.5 um and an IDD of about 1.75 mA.
2. Wider ring sources do not help: J and K (wsrc 360 / 432) have the same ss top (2.84 /
   2.85 GHz). They push **worse** (tt 1.21 → 1.51, ff 1.49 → 1.80 GHz/V), because the
   sources go deeper into triode and the replica's x-vr offset matters more. The larger vbp
   gate also slows the ramp start (ss 95.5 → 101.3 periods, FAIL for K). Source headroom is
   not the ss limit above wsrc about 290 um; the ring stage's speed at the rail is.
3. Even at tt (far from saturation) pushing with the wire load is 1.1-1.3 GHz/V, against
   0.45-0.53 for revision 2 without it. The ring runs at a higher rail for 2.44 GHz, and the
   sources sit closer to triode at every corner. This is not yet analysed further (the bench
   does not save vr).
4. The only lever left is ring drive per node capacitance: L 0.13 and wider devices (L:
   4/6 um). It costs IDD, which is over 1.5 mA at ss already for L. It also costs the Monte
   Carlo phase row: 1.64-1.80 deg at L 0.13, above). Keeping latch ≥ 0.25 for the even mode
   costs about 3 % of the ss top (F vs G). At L 0.15 (which passes the phase row in revision
   2), width alone does not reach the ss band within IDD (C: 2.47 GHz top at 1.5 mA).
5. **At 15 fF** (hand, calibrated): every sizing with the ss top high enough for pushing
   (≥ 3.05 GHz) needs C_node ≳ 70 fF, i.e. IDD ≳ 1.6 mA. No sizing passes IDD and PUSH
   together; this was not simulated.

## Recommendation

- Do **not** adopt any of these variants. None passes PUSH at ss (1.9-4.0 GHz/V against
  1.5). The widest (L) also fails IDD at ss (1.56 mA). The latch-0.18 ones leave 7-10 of 30
  Monte Carlo seeds in the even mode, and at L 0.13 the phase-spacing row fails
  (1.64-1.80 deg) even with latch 0.25. CORE in `design.py`
  stays at revision 2.
- With the present topology the fix is in the layout. **Per-node budget for revision-2
  sizes**, ss (mos_ss/res_wcs, 125 C, 1.08 V), band top at code 15, Vtune 0.9 V:

  | C_wire per node (40 % p-n) | 0 (schematic) | 3 fF | 5 fF | 10 fF |
  |---|---|---|---|---|
  | ss top [GHz] | about 3.0 | 2.72 | 2.54 | 2.17 |
  | 2.44 / top | 0.81 | 0.90 | 0.96 | > 1 |

  1/f_top ≈ 0.333 + 0.0135·C_wire [1/GHz, fF] fits all four points within 2 %. At 5 fF no
  ss code covers the band: code 12 is 2.390-2.465 GHz and code 15 2.485-2.537 GHz.
  - C_wire ≲ 3 fF per node (coupling included, ≤ 40 % of it p-n) to keep a covering ss code.
    At that point the 2.44 GHz point sits at 0.90 of the top, where the variants pushed
    2.4-2.8 GHz/V.
  - C_wire ≲ 1 fF (extracted, per node) to keep revision 2's ss pushing (1.44 GHz/V at
    0.81).
  - p_i-n_i coupling as small as possible: it doubles in the load and holds the even mode.

  The 8-12 fF a compact floorplan might reach is not enough for revision-2 sizes. It is not
  enough for any sizing in this study either.
- The way to a passing core with a realistic layout is the topology change that
  `docs/core_design.md` already names: more headroom for the ring at ss (a regulated rail
  with the pass device in triode under loop gain, or the NMOS side starved too so the rail
  can sit higher). Then the pushing no longer rides on the source's triode matching, and a
  wider ring (more drive per fF of wire) can be afforded within IDD. The limits are frozen
  and are not proposed to change.

## Still open

- Variant L's sizes with latch 0.25: bench and Monte Carlo not run. The Monte Carlo at ss
  was not run for any variant (the row's second corner).
- The tt pushing rise under the wire load (item 3); the bench does not record vr and x.
- A distributed model of the extracted parasitics (source/drain, stage internal, rail R)
  instead of the lumped 31 fF, to close the +12 % gap in the sanity check.
- Full form (7 Vtune points, sf/fs) of any future candidate.
