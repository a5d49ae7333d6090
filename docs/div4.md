# Divide-by-4 (issue 6)

`ringvco/div4.py` writes `xschem/div4.sch` and `xschem/tspc_div2.sch` (and symbols) from the
`DIV` dict in `ringvco/design.py`; they are kept out of `ringvco.cells.CELLS`, so the core's
schematics and netlist are unchanged. `make div-sim` netlists, runs `ringvco/divbench.py` at the
CI corners and runs the checker on `build/results/div4.csv`. Test: `tests/test_div4.py`.

## Topology

ring phase -> **input buffer** (the PHASE_LOAD inverter: n 0.5/0.13, p 1.0/0.13 on VDD, which
is exactly the load the core benches put on every phase) -> **coupling MIM cap** (`cap_cmim`
4.5 x 4.5 um, about 30 fF) -> **self-biased inverter** (n 0.5, p 1.0; a long-channel feedback
pair, n + p 0.15/4 with gates at VDD/VSS, holds its input at its own threshold) ->
**sharpening inverter** -> clk -> **TSPC /2** -> inverter -> **TSPC /2** -> output inverter.
Each TSPC stage is the 9-device positive-edge D flip-flop (stage 1 p-p-n, stage 2 with y
precharged, stage 3 output), with D = its own output qb. All MOS devices are kit `sg13_lv` at
L = 0.13 um except the feedback pair. There is no ideal element.

Why the restoring front end: a ring phase does **not** swing to VDD. The ring is current-fed and
its inverters sit on the ring rail, so a phase swings 0..VR. Measured on the core's own
operating-point bench at 2.44 GHz (`op_<corner>`, v(p1)): VR_high = 0.83 / 0.89 / 0.77 V at
tt / ss / ff, with 10-90 % rise times of 100-105 ps. A VDD-supplied inverter driven that way
never turns its PMOS off. Its output low is a ratioed level (0.35-0.6 V) that moves with the
corner, and at 1.2 V a plain second inverter does not see it as a low. (Corrected in "Fourth
step" below: measured DC, the PMOS is off at tt and ss and leaks 12 uA at ff; the low level
seen in transients is the slow fall of the input NMOS, which sinks only about 45 uA with the
phase on its gate, not a DC ratio.)

First version (commit 1): a static restoring inverter with a weak NMOS (n 0.3, p 1.0), whose
threshold sat between that low and VDD. It passed tt and ss, with fmax 3.5 GHz at both. It
failed ff (VDD 1.32 V, phase high 0.77 V), dividing only up to 2.44 GHz. A sweep of the
restoring inverter's sizes ((0.15-1.0) x (1.0-3.0) um) found no size that passes every
corner. AC coupling removes the DC level of the buffer's output, so the next stage switches at
its own threshold at every corner.

## Bench (`ringvco/divbench.py`)

The input is an ideal trapezoid from 0 to VR_high of the corner, with 50 % duty. Each edge
(0-100 %) takes 0.30 of the period: 123 ps at 2.44 GHz, about 98 ps 10-90 %, which matches the ring's measured
edges. It goes straight into the divider input. This is the ring's swing and edge rate, but
not its exact waveform. The edge time scales with the period, as a ring's does. The output
drives 10 fF. The divider has its own VDD source; IDD = -i(VDD), averaged over whole output
periods, buffer included. One transient runs per frequency: 8 input periods of settling, then
48 periods measured.
Ratio = input rising edges counted over whole output periods. A point passes when the ratio is 4
within 1 % and the output swings at least 80 % of VDD. DIV_RATIO = the worst ratio over 2.0-3.0 GHz (0.25 GHz steps).
DIV_FMAX = the highest frequency of the 2.0..6.0 GHz sweep (0.25 GHz steps) below which every
point passes. DIV_IDD is taken at 2.44 GHz.

## Hand analysis (before simulation)

*Speed.* The TSPC critical path has two parts. In the high phase of clk, y discharges through the
2-stack (MN2/MN3) and then qb moves (MP4, or the MN4/MN5 stack): about 2 x 35 ps (a stacked
FO2 gate at 1.2 V in this process, with an FO2 inverter at about 20-25 ps). In the low phase, x must
follow the new qb through the MP1/MP2 stack: about 45 ps. Adding the clock buffer edges, a
half period of about 80-90 ps is enough, so fmax is about 5.5-6 GHz at tt with a rail-to-rail
clock. At ss (slow devices, 125 C, 1.08 V) delays grow by about 1.6x, giving about 3.5 GHz. With
the ring's reduced swing, the input conditioning (a buffer whose output low is a ratioed level,
with slow edges) is expected to set the limit, not the flip-flop.

*Current* (C V f; written for the first version before it was simulated). At f_in, the buffer
output (about 3 fF) and clk (clock gates 2.3 um plus drains, about 4 fF) switch. At f_in/2,
FF1's internal nodes (about 12 fF) and clk2 (about 4 fF) switch. At f_in/4, FF2 (about 12 fF)
and the output (10 fF load plus 2 fF) switch. C_eff is 7 + 8 + 6 = about 21 fF, and
21 fF x 1.2 V x 2.44 GHz = 61 uA. About 10-20 uA of crowbar current comes on top: the
buffer's PMOS conducts through the high phase (its Vgs is VR_high - VDD = -0.37 V). The
estimate is about 75 uA; simulation gave 73 uA at tt. The AC-coupled version (estimate revised
*after* its first simulation, so not an independent prediction) adds two nodes at f_in (g, so:
about 6 fF, +18 uA). Its self-biased inverter also conducts class-A around its threshold, since
its input swings about 0.7 V around the threshold instead of rail to rail. Simulation gives
98 uA at tt. The spec model's 0.117 mA (4 nodes x 10 fF) still bounds it at tt and ss, and
nearly at ff (0.116 mA at 1.32 V).

## Results (schematic, CI corners; `make div-sim`: 66 runs, 81 s on 2 cores)

| corner | T, VDD, phase high | DIV_RATIO 2.0-3.0 GHz | DIV_FMAX (GHz; min 2.98) | DIV_IDD @2.44 GHz (mA; max 0.3) |
|---|---|---|---|---|
| tt | 27 C, 1.20 V, 0.83 V | 4 PASS | 4.0 PASS | 0.098 PASS |
| ss | 125 C, 1.08 V, 0.89 V | 4 PASS | 3.0 PASS (margin 0.02: 3.125 fails) | 0.085 PASS |
| ff | -40 C, 1.32 V, 0.77 V | 4 PASS | 5.0 PASS | 0.116 PASS |

The first version, at the same corners, gave 3.5 / 3.5 / **2.44** GHz and 0.073 / 0.064 /
0.079 mA, and its ff ratio failed.

Hand vs simulation. Current: the estimates above agree within a few %. Speed: driven rail to
rail (0..VDD), the flip-flops alone reach 5.0 GHz at tt, 3.0 GHz at ss and more than 6 GHz at
ff. The estimate was about 5.5-6 GHz at tt and 3.5 GHz at ss, so ss came out about 15 % slower
than the 1.6x derating assumed. With the ring's swing, the front end sets fmax, as expected.
At ss and 3.25 GHz, the buffer output's slow edges (60-90 ps) leave the self-biased stage's
output swinging only 0.3-0.93 V, and the clock stops toggling.

## What does not work / open

- **ss fmax margin is thin.** 3.0 GHz against a 2.98 GHz minimum (0.7 %); the 3.125 GHz point
  fails. The limit is the tiny PHASE_LOAD-sized buffer driving the coupling node with reduced
  swing. Tried without gain: 1.5x flip-flop widths, 2x stack devices, a skewed or larger
  sharpening inverter, and a two-inverter taper (all 3.0 GHz or worse at ss). Options: a larger
  first buffer (the phase then sees more load than the others, so all phase loads would grow
  with it), or a clocked-rail front end. Smaller follow-on stages also failed: a self-biased
  inverter of 0.3/0.6 or 0.4/0.8 fails at 3.0 GHz. A 3.5 x 3.5 um coupling cap gains one
  step (3.125 GHz at ss) and was not adopted without tt/ff re-runs.
- The reduced phase swing applies to **every** phase load. The core benches load the phases
  with VDD-supplied inverters, and any later block (such as the mux) that takes a phase at VDD
  meets it too.
- The input source is a trapezoid with the ring's measured swing and edge rate, not the ring
  itself. A closed-loop check (core plus divider on one phase) is still to be done. Phase
  high levels come from the core op bench (v(p1) max); they were not re-extracted here.
- The self-biased node settles with R_fb x C (a few ns). The bench starts from the operating
  point (already biased) and settles 8 input periods. A check with 60 settling plus 60
  measured periods, at 2.0 and 3.0 GHz and all three corners, gives the same ratio and IDD
  (within 1 %). Start-up of the ring into the divider
  has not been checked.
- Only the CI corners were run (not sf/fs). The flip-flops are dynamic: below about 1 GHz, or
  with the ring stopped, qb floats. That region is not characterised.
- Layout: `div4` with two `tspc_div2`, 30.9 x 32.2 um with its guard ring (second, compact
  version; the first was 36.9 x 31.5 um), kit DRC/LVS clean (docs/layout.md, "div4").
  **Extracted, it still does not divide at any CI corner** (next section).

## Post-layout (extracted layout, `make div-pex`)

`make div-pex` extracts `build/layout/div4.mag` through `ringvco/pex.py`, the same path as
buf50 and the core: flattened (both `tspc_div2` instances), Magic RC with every coupling
and ground capacitance and every wire/contact resistance, extresist's duplicate distributed
capacitances dropped, ports checked against the schematic.  The netlist holds 30 MOS, the
`cap_cmim` (4.5 x 4.5 um, as drawn) and 307 R / 115 C (0.123 pF in all).  The same bench
(`ringvco/divbench.py`, 66 runs) then runs on it with source `pex` ->
`build/results/div4_pex.csv`, held by `make check` (`DIV_PEX_CHECK`).  Run time 4 min on 2
cores (the schematic bench took 3 min 8 s in the same session, on a shared machine).

### First layout (36.9 x 31.5 um: full-width tracks, metal5 bus)

Result: **every DIV row FAILs with source pex (0 passed, 9 failed)**.  The extracted divider
gives 0-2 output edges in 48 input periods at every frequency from 2.0 to 6.0 GHz, at all
three corners.  No spec limit was changed.

| corner (T, VDD, phase high) | DIV_FMAX schematic | DIV_FMAX extracted | DIV_RATIO schematic / extracted | DIV_IDD @2.44 GHz schematic (row) | supply current @2.44 GHz, whole input periods: schematic / extracted |
|---|---|---|---|---|---|
| tt (27 C, 1.20 V, 0.83 V) | 4.0 GHz PASS | none: fails at 2.0 GHz | 4 / no output | 0.0981 mA | 98.3 uA / 47.6 uA |
| ss (125 C, 1.08 V, 0.89 V) | 3.0 GHz PASS | none: fails at 2.0 GHz | 4 / no output | 0.0849 mA | 75.0 uA / 31.3 uA |
| ff (-40 C, 1.32 V, 0.77 V) | 5.0 GHz PASS | none: fails at 2.0 GHz | 4 / no output | 0.1157 mA | 116.0 uA / 80.9 uA |

The DIV_IDD row averages over whole *output* periods, so it is `nan` (and FAILs) on the
extracted divider, which has no output periods.  The last column averages over whole input
periods instead (a diagnostic, no row): the extracted divider draws less because its
flip-flops stop toggling.  (At ss the two schematic definitions differ by 12 %, 75.0 vs
84.9 uA; not investigated.)

Where it fails (tt, 2.44 GHz, node swings over the measured window):

| node | schematic | extracted |
|---|---|---|
| bo (input buffer output) | 0.21-1.23 V | 0.90-1.25 V |
| g (self-biased inverter input) | -0.01-0.88 V | 0.43-0.76 V |
| so | 0.07-1.16 V, 48 crossings | 0.27-1.05 V, 18 crossings |
| clk | 48 rising crossings | 3 |

The front end loses its swing.  The PHASE_LOAD-sized buffer (n 0.5, p 1.0 um) drives the
coupling cap, and its output low is a ratioed level (its PMOS is not off at a 0.83 V input)
that now has to move much more capacitance.  Extracted capacitance per node (sum of every
C touching the node, Magic): bo 13.0 fF, g 12.4 fF (4.3 fF to vss, 2.3 fF to in, 2.3 fF to
clk2, 1.5 fF to bo), in 10.2 fF, clk 20.0 fF, q1 20.2 fF, clk2 20.0 fF, q2 18.9 fF, out 9.5 fF
(bench load of 10 fF comes on top).  Most of it is the routing: the parent-routed nets bo,
g, clk, q1, clk2, q2 are metal3 tracks run the full cell width, the flip-flop nets go on
through metal4 drops to a metal5 bus, and the cap's top plate is bridged in TopMetal2.
Two one-off checks at tt, 27 C, 1.20 V, 2.44 GHz (the bench deck, the extracted netlist
with capacitor lines removed; not in the repo): with **every** extracted C removed (the
resistors kept) the extracted divider divides (12 output edges in the window, bo
0.23-1.23 V, as the schematic); with only the C on bo removed it still fails (bo 0.67-1.26 V,
g 0.35-0.80 V).  So the wiring capacitance on bo **and** g together (the coupling cap
divides the swing by Cc / (Cc + C_g)) is the cause, not a connectivity error.

### Second layout: compact, short local wiring

`ringvco/playout.py` now draws div4 compactly (docs/layout.md, "div4"): every track spans
only its own stubs (ports too), no metal5 bus, the two flip-flops right under the devices with
one metal4 drop per signal (drops of different nets 2 um apart), and the cap right above the
input buffer and the self-biased inverter. Sizes unchanged.  Kit DRC (no density) and Magic
DRC clean, kit LVS with sizes clean, guard ring OK, the planted open (now the g tab's Via4)
caught (`tests/test_layout_periphery.py`, 4 div4 tests passed).  Extraction: 30 MOS + the
cap, 304 R / 105 C, 0.076 pF in all (was 0.123 pF).

Extracted capacitance per node (fF; sum of every C touching the node, `pex.node_caps`):

| node | first layout | compact layout |
|---|---|---|
| in (divider input, on the ring phase) | 10.2 | 1.8 |
| bo | 13.0 | 7.1 (4.8 to vss, 1.3 to g) |
| g | 12.4 | 7.7 (3.9 to vss, 1.3 to bo, 1.3 to vdd) |
| so | 6.7 | 5.6 |
| clk | 20.0 | 10.4 (4.5 to vss, 3.6 to q1) |
| q1 | 20.2 | 10.6 |
| clk2 | 20.0 | 9.0 |
| q2 | 18.9 | 9.0 |
| out (bench 10 fF on top) | 9.5 | 1.8 |
| xff1.x / xff1.y | - | 5.0 / 4.5 |

Bench on the extracted compact layout (`python -m ringvco.pex sim div4 --corners ci`, then
the checker as `make div-pex` runs it; 66 runs, 218 s on 2 cores):

| corner (T, VDD, phase high) | DIV_FMAX schematic | DIV_FMAX extracted | DIV_RATIO 2.0-3.0 GHz schematic / extracted | DIV_IDD @2.44 GHz schematic / extracted | output edges at 2.44 GHz (48 input periods), extracted | supply current over whole input periods @2.44 GHz, extracted |
|---|---|---|---|---|---|---|
| tt (27 C, 1.20 V, 0.83 V) | 4.0 GHz PASS | fails at 2.0 GHz | 4 / no output (FAIL) | 0.0981 mA / nan (FAIL) | 0 | 53.0 uA |
| ss (125 C, 1.08 V, 0.89 V) | 3.0 GHz PASS | fails at 2.0 GHz | 4 / no output (FAIL) | 0.0849 mA / nan (FAIL) | 0 (output stuck, swing 0.01 V) | 32.5 uA |
| ff (-40 C, 1.32 V, 0.77 V) | 5.0 GHz PASS | fails at 2.0 GHz | 4 / 5.7 at 2.0 GHz, none from 2.75 GHz (FAIL) | 0.1157 mA / 0.112 mA | 2 | 116.0 uA |

Schematic column re-run in this state (`make div-sim`, same sizes).  The checker passes 1 of
9 pex rows: DIV_IDD at ff (0.112 mA), which is meaningless there, since it is averaged over
the 2 output periods of a divider that counts 13, not 4.  No limit was changed.

Where it fails now (tt, 27 C, 1.20 V, 2.44 GHz, extracted compact layout, swing over the
measured window / rising crossings of VDD/2 in 48 input periods): bo 0.84-1.22 V / 0,
g 0.45-0.73 V, so 0.46-0.80 V, clk 0.00-1.08 V / 22, q1 4, clk2 1.  The front end still
loses most of its swing, and the clock that comes out is not clean enough for the flip-flops.

### Why the layout alone does not do it (probes at the bench's corner conditions)

One-off runs with the bench deck (`divbench.deck`/`measure`, same drive and pass rule) at
the points named; not in the repo:

- First-layout extracted netlist with every capacitor scaled by k (tt 2.0/4.0, ss 2.0/3.0,
  ff 2.0/3.0 GHz): k = 0.5 fails all six, k = 0.25 all but ff 2.0; k = 0.1 passes tt 2.0, ss 2.0,
  ff 2.0/3.0 and fails ss 3.0 and tt 4.0; k = 0 passes all six.  Even a tenth of the
  first layout's wiring breaks the ss point DIV_FMAX needs (3.0 GHz against 2.98 GHz).
- Compact-layout extracted netlist (an intermediate version with drops 0.6 um apart, clk
  11.8 fF), at tt/ss/ff 2.0 and 3.0 GHz: the C on bo and g removed, only tt 2.0 and ff 2.0
  pass; the C on bo, g and so removed, only ff 2.0 passes (tt 2.0 counts 3.9).  The
  flip-flop side fails too, not only the front end.
- Schematic with grounded capacitors added (tt/ss/ff 2.0 and 3.0 GHz): 8 fF on clk alone, or
  8 fF on q1, or 8 + 8 fF on clk2/q2, or 3 + 3 fF on the flip-flops' x/y each fail only
  ss 3.0 (which the schematic passes with no margin); all of the flip-flop-side loads of
  the compact layout together (clk 10, q1 10, clk2 9, q2 9, x 5, y 4.5, a 1.5, b 1.4,
  c 2 fF) also fail ss 2.0 and tt 3.0.  At ss 2.0 the clock is then nearly rail to rail
  (0.0-1.05 V) but q1 toggles 11 times where it should toggle 24: flip-flop 1 itself misses
  edges with these loads.  The front-end loads alone (bo 7, g 7.7, so 5.5 fF) fail ss 2.0,
  ss 3.0 and tt 3.0; halved (bo 4, g 4, so 3 fF) they still fail ss 3.0.

A layout cannot take the clock and flip-flop nets far below 5-10 fF: each spans the
flip-flop it clocks, at the generator's device and track pitch.  Hence step 2.

### Sizing (step 2): tried, not adopted

Schematic with the compact layout's wiring added as grounded capacitors ("wiring": bo 7,
g 6, so 4.5, clk 10, q1 10, clk2 9, q2 9, x 5, y 4.5, a 1.5, b 1.4, c 2 fF), bench points
as named:

- Hand analysis of the feedback pair: at W/L 0.15/4 each device's channel (0.6 um2, some
  5-9 fF of gate oxide, estimate) is inverted (NMOS: gate at VDD, channel at the ~0.55 V
  bias) and hangs about half of it on g and half on so, as much as the wiring, on the two
  nodes with the least drive.  The coupling high-pass only needs R_fb >> 1 / (2 pi 2 GHz
  (Cc + C_g)), about 2 kOhm, which an L = 1 um device still gives many times over.
  Simulated (schematic, no added wiring; tt/ss/ff 2.0 and 3.0, ss 3.25 GHz): with L = 1 um
  (or 0.5 um) all pass, including ss 3.25 GHz (at L = 4 um ss fails from 3.125 GHz).
- Flip-flops about 2x wider (MN1 0.6, MP1/MP2 1.2, MN2/MN3 1.2, MP3 1.0, MP4 1.6, MN4/MN5
  1.2 um), sharpening and inter-stage inverters 1.0/2.0 um, flip-flop-side wiring only:
  tt 3.0, ss 2.0 and ff 3.0 pass, ss 3.0 fails; with the feedback pair at L = 1 um too, tt
  and ff 2.0/3.0 and ss 2.0 pass, ss 3.0 fails.  With the clock inverters at 1.5/3.0 um,
  ss 3.0 fails in the front end (so reaches VDD/2 in 33 of 48 periods, clk in 15).
- The same (2x flip-flops, clock inverters 1.0/2.0, feedback L = 1 um) with the full
  wiring: ss 2.0, ss 3.0 and tt 3.0 fail (ff 3.0 too at 0.5/1.0), with the self-biased inverter at 0.5/1.0 or
  1.0/2.0 um; and still with the front-end wiring cut to 3 fF on each of bo, g and so
  (also bo 5 / g 3 and bo 3 / g 5 fF).
- Flip-flops as designed, full wiring: self-biased inverter 1.0/2.0 with feedback L 1 or 2
  um; 0.75/1.5 with sharpening 1.0/2.0 and L 1; 1.0/2.0 with sharpening 1.5/3.0,
  inter-stage 1.0/2.0 and L 1; L 2 with sharpening and inter-stage 1.0/2.0: each fails
  ss 2.0, ss 3.0, ff 3.0 and tt 3.0 (some tt 2.0 too).  A 6.5 x 6.5 um coupling cap with
  the front-end wiring only fails the same points as the 4.5 x 4.5 um one (bo 7, g 7.7,
  so 5.5 fF), and adds ss 2.0 with bo 4, g 4, so 3 fF.
- A grid of 36 (coupling cap 3.5 or 4.5 um square; self-biased inverter 0.3/0.6,
  0.5/1.0 or 0.75/1.5; feedback L 0.5 or 1 um; sharpening 0.5/1.0, 0.75/1.5 or 1.0/2.0;
  each with the 2x flip-flops and inter-stage 1.0/2.0), full wiring, at ss 2.0, ss 3.0 and
  tt 3.0 GHz: every one fails all three.  (The same script with the design's sizes and no
  added wiring passes all three, as `make div-sim` does.)
- On the extracted compact layout itself: sharpening and inter-stage inverters 1.0/2.0
  (rebuilt and re-extracted) fail every point at tt/ss/ff 2.0 and 3.0.

So no sizing of the existing topology found here meets DIV_FMAX at ss with realistic
wiring.  The reason is the front end: a PHASE_LOAD-sized inverter (n 0.5, p 1.0) whose
PMOS never turns off (phase high 0.77-0.89 V) has to move C_bo + C_g through the coupling
cap, and a single self-biased inverter plus one sharpening inverter has too little gain at
3 GHz and 125 C to restore a 0.3 V swing at g to a clean clock.  Nothing was committed to
`ringvco/design.py`: the sizes are as in "Results".

### A third front end: tried through extraction, not adopted

A second tapered sharpening inverter (s2 -> clk, 2.0/4.0 um), flip-flops at 2x width, the
inter-stage inverter at 1.0/2.0 um, and the self-bias feedback pair at L 1 um instead of 4 um.
The input buffer stayed PHASE_LOAD. It was laid out DRC/LVS clean. Figures are schematic /
extracted, `make div-sim` / `make div-pex`, 66 runs each:

| corner | DIV_FMAX [GHz] | DIV_RATIO | DIV_IDD at 2.44 GHz [mA] |
|---|---|---|---|
| tt, 27 C, 1.20 V | 4.5 / **2.0** | 4 / fails 2.25-3.0 GHz | 0.207 / none (counts 6.33) |
| ss, 125 C, 1.08 V | 3.25 / **fails at 2.0** | 4 / no output | 0.177 / none |
| ff, -40 C, 1.32 V | 5.0 / **2.625** | 4 / worst 6.14 | 0.240 / **0.370** (limit 0.3) |

At schematic level the ss margin grew from 0.02 to 0.27 GHz, for twice the current. After
extraction it still fails.

The reason is the self-biased inverter's gain with its wiring, about 0.8-1.0 at ss: at
2.0 GHz g swings 0.40 V and so 0.31 V. The hand estimate asks for a gain of about 10 from g
to clk at 3 GHz, about 2.2 per stage. Stages after a stage with gain below one cannot make
that up. The next front end therefore needs gain in the first stage, not width in the clock
tree. Candidates, none built: a self-biased stage with a current-source bias, a sense-amplifier
clock restorer, or a larger input buffer. The larger buffer would load every ring phase
alike, so it is a core change.

### Fourth step: hand analysis first, then a two-phase front end with the wiring on the bench (not adopted, not laid out)

The brief for this step: a front end with real gain at 3 GHz at ss with realistic wiring, the
phase load kept equal to PHASE_LOAD, the option of taking the two complementary phases p1 and
n1, and the wiring added to the schematic bench before anything is laid out.  Everything
below is reproduced by `python -m ringvco.divstudy dc|fronts|wiring|ffclock|power|swing|c2mos|ffcaps`
(`ringvco/divstudy.py`: candidate netlists written in Python from `design.PHASE_LOAD` and
`design.DIV`, kit `sg13_lv` devices only, ideal trapezoids 0..VR on p1 and on n1 = p1 half a
period later, the `divbench` edge, VR and pass rule).  The wiring is bench-only grounded
capacitors at the compact layout's extracted values (table in "Second layout", rounded):
front-end links 3 fF each (x, y, s1), clk 10, q1 10, clk2 9, q2 9, and inside each flip-flop
x 5, y 4.5, a 1.5, b 1.4, c 2 fF.  `design.DIV`, `ringvco/div4.py` and the layout are
**unchanged** by this step; `tests/test_divstudy.py` holds the study's two structural claims
(each phase sees exactly the PHASE_LOAD devices; the wiring scales and is absent at 0).

#### What the phase-load devices can deliver (measured first)

DC currents of the PHASE_LOAD devices (n 0.5 / p 1.0 um, L 0.13) at the phase's levels,
|Vds| = VDD/2 (`divstudy dc`):

| corner | VDD | VR (phase high) | NMOS, Vgs = VR | NMOS, Vgs = VDD | PMOS, Vgs = VR - VDD | PMOS, Vgs = -VDD |
|---|---|---|---|---|---|---|
| tt, 27 C | 1.20 | 0.83 | 46.4 uA | 165 uA | 0.34 uA | 173 uA |
| ss, 125 C | 1.08 | 0.89 | 46.7 uA | 88.7 uA | 0.01 uA | 100 uA |
| ff, -40 C | 1.32 | 0.77 | 43.8 uA | 271 uA | 11.8 uA | 299 uA |

**Correction to "Topology" above.**  The PHASE_LOAD inverter's PMOS *does* turn off at the phase
high at tt and ss (0.34 uA and 0.01 uA); only at ff does it leak (11.8 uA against the NMOS's
43.8 uA).  Its DC output low is therefore close to 0 V at every corner.  The 0.35-0.6 V "low
level" seen in the earlier transients is dynamic: the NMOS, with only the phase's 0.77-0.89 V
on its gate, sinks 44-47 uA at every corner, whereas the PMOS pulls up with 100-300 uA.  The
output falls 2-7x slower than it rises and does not reach its low within a half period.  The
real limit of the first stage is this 45 uA, not a ratio.

#### Hand analysis (before picking the topology)

*Stage 1 (fixed by the phase-load rule).* At 3 GHz the half period is 167 ps and the phase
edge takes 100 ps (0.30 T).  The NMOS conducts from about half-way up the edge, so about
110 ps remain before the next edge.  Half of that (55 ps) is what the first node can take if
the later stages and the flip-flop are to have the rest.  With 47 uA (ss) and a fall of
VDD/2 = 0.54 V, the first node may carry at most 47 uA x 55 ps / 0.54 V = **4.8 fF**.  The
PHASE_LOAD drains (about 1 fF) and 3 fF of wiring leave **under 1 fF for the next stage, i.e. about
0.6 um of gate** (the PHASE_LOAD's 1.5 um of gate is about 2 fF, `design.DESIGN`).  Small-signal, the same stage has gm of about 2 I / Vov, about
2 x 47 uA / 0.45 V = 0.2 mS, and its gain-bandwidth into 5 fF is 0.2 mS / (2 pi 5 fF) =
6.4 GHz, a gain of about 2 at 3 GHz.  The old bo -> cap -> g path (7 fF on bo, 7.7 fF on g,
the coupling divider Cc / (Cc + Cg) of about 0.8) gives well below that, consistent with the
gain of about 1 measured in the third step.

*Later stages.* Four stages (the stage-1 node, two inverters, the flip-flop's first internal
node) share the half period, about 40 ps each.  A stage driving C needs I >= C x 0.54 V / 40 ps
(13.5 uA per fF), or, small-signal, gm / (2 pi C) >= 2.5 x 3 GHz (47 uS per fF).
- Front-end link, light (3 fF wiring + about 1.5 fF of gate + drains, about 6 fF): 80 uA,
  gm 0.3 mS, so an inverter of about 0.45 / 0.9 um (a 0.4 um NMOS gives 71 uA at ss, from
  88.7 uA per 0.5 um).
- Front-end link into the clock driver (s1: 3 fF + a 1.2/2.4 gate + drains, about 9 fF):
  125 uA, so a 0.7 / 1.4 um inverter.  That inverter's own gate is about 3 fF, which the
  stage-1 node cannot carry: the taper needs one more stage than the stage-1 budget allows.
- clk (10 fF wiring, the flip-flop's four clock gates, the driver's drains; about 19 fF with
  2x flip-flops): 260 uA, so a 1.5 / 3.0 um driver (266 uA at ss).
- Inside the flip-flop, y and qb carry 4.5 and 10 fF of wiring on top of their devices
  (about 7 and 16 fF in all).  At 1x (0.6 um stacks, about 55-60 uA at ss through the
  two-high stack) they take 60-150 ps, more than their share.  The flip-flops need about 2-3x
  width, and the clock load grows with them.

*Current (C V f; the DIV_IDD limit is 0.3 mA at 2.44 GHz).* The limit corresponds to
0.3 mA / (1.32 V x 2.44 GHz) = **93 fF switched per input period at ff**.  The helper
candidate below, counted node by node with full wiring and 2x flip-flops, switches:
- at the input frequency: x 6.3, y 4.5, s1 9.2 and clk 19.3 fF (39 fF);
- at half of it: flip-flop 1's internal nodes and q1, 42 fF, and clk2, 18 fF (30 fF
  equivalent);
- at a quarter: flip-flop 2, q2 and out, about 48 fF (12 fF equivalent).

That is about 81 fF-equivalent: 237 uA at tt and **261 uA at ff** before any crowbar current.
The wiring makes up 19 + 17 + 6 = 42 fF of it.  So by hand the budget is nearly spent by C V f
alone.

*Choice.* Stage 1 is fixed and weak, so gain must come from what follows it.  Its slow edge
(the fall) must be helped, and its node must stay under about 5 fF.  Taking p1 and n1 gives two
complementary stage-1 outputs, x (from p1) and y (from n1).  Each one's fast edge (the PMOS
rise) coincides with the other's slow edge.  A cross-coupled NMOS pair on x/y (a "helper",
W 0.2 um) lets each fast rise pull the other node down.  The helper adds 0.2 um of gate per
node and holds the low node at 0 V (rail to rail; swings below).  The cost is crowbar current
while the PMOS of the rising side fights the helper.  The other candidates named in the brief
were not taken further:
- *A PMOS-input pair* was not built.  It is class A.  With the 40 ps per stage above, each
  pair needs a tail of at least the 80-125 uA of the stage it replaces, all the time.  Two
  such stages (the pair, then a differential-to-single-ended stage) come to 160-250 uA.  The
  back end (clock driver, flip-flops, inverters) draws 130-230 uA at ff 2.44 GHz without and
  with wiring (current split below) on top of that: 290-480 uA against 300 uA.
- *A cross-coupled restorer (DCVS-like)*, made of the PHASE_LOAD inverters themselves with
  their PMOS sources fed through a cross-coupled PMOS pair (1.0 um), was simulated (table
  below).  It gives no output at any point.  Each phase's 45 uA NMOS has to pull its node
  down against the still-on pull-up before the pair flips, and it does not do so within a
  half period.

#### The two-phase front end with the helper

p1 -> PHASE_LOAD inverter -> x; n1 -> PHASE_LOAD inverter -> y; NMOS HX (x to vss, gate y) and
HY (y to vss, gate x), W 0.2 um; x -> inverter 0.4/0.8 -> s1 -> inverter 1.2/2.4 -> clk;
flip-flops at 2x the `design.DIV` widths; inter-stage inverter 1.0/2.0; output inverter as
designed.

**Phase load.** p1 and n1 each drive exactly the gates of one PHASE_LOAD inverter (n 0.5 /
p 1.0 um, L 0.13, PMOS source on VDD), as the core benches assume for all 8 phases.  So the
core's load does not change.  The divider now uses two of the eight phase loads instead of one,
and the other six phases keep PHASE_LOAD inverters as dummies, as the core benches already
model.  The two stage-1 outputs are not loaded alike (x also drives the chain, y only the
helper).  That changes only the Miller part of each phase's gate-drain overlap, which was not
quantified.

Full compact-layout wiring (`divstudy fronts`; current over whole output periods):

| candidate | ss 3.0 GHz | ss 3.25 | tt 3.0 | ff 3.0 | tt 2.44 | ff 2.44 |
|---|---|---|---|---|---|---|
| PHASE_LOAD on p1 only, no helper, chain 0.3/0.6-0.6/1.2-1.5/3.0 | no output | no output | no output | no output | no output | no output |
| p1/n1 + helper 0.2, chain 0.4/0.8-1.2/2.4 | no output | no output | ratio 8 | ok, 436 uA | ok, 295 uA | ok, **367 uA** |
| p1/n1 + helper 0.2, chain 0.3/0.6-0.6/1.2-1.5/3.0 | no output | no output | no output | ok, 479 uA | ok, 326 uA | ok, 402 uA |
| p1/n1 + helper 0.3, chain 0.5/1.0-1.5/3.0 | no output | no output | ratio 5.25 | ok, 472 uA | ok, 316 uA | ok, 397 uA |
| p1/n1, PMOS sources through a cross-coupled PMOS 1.0 um (DCVS-like), chain 0.4/0.8-1.2/2.4 | no output | no output | no output | no output | no output | no output |

Swings over the measured window (`divstudy swing`, full wiring):

| candidate | tt 2.44 GHz | ss 3.0 GHz |
|---|---|---|
| no helper, chain from x only | x 0.27-1.22 V, below VDD/2 for 108 of 410 ps; s1 0-0.59 V; clk stuck | x 0.24-1.12 V, 107 of 333 ps; s1 0-0.32 V; clk stuck |
| p1/n1 + helper 0.2 | x 0.02-1.22 V, 167 of 410 ps; s1 0-1.09 V; clk and q1 rail to rail | x 0.07-1.09 V, 136 of 333 ps; **s1 0.01-0.66 V**; clk 0.97-1.11 V (stuck high) |

Without the helper, the slow fall leaves a narrow low pulse on x (26 % of the period), which
the chain loses.  With the helper, x and y run rail to rail at ss 3.0 GHz with nearly
symmetric edges.  The stage-1 problem is solved.  The next failing node is s1: the 0.4/0.8
inverter drives about 9 fF, which needs the 0.7/1.4 um inverter from the hand analysis.  A
larger first chain inverter (0.5/1.0, the helper 0.3 row of the table above) loads x instead,
and it fails too.  Behind the front end, the flip-flops with their wiring do not keep up at
ss either (the ideal-clock runs below), and the current is over the limit at ff.

The same helper front end against a wiring scale factor (every bench capacitor above times the
factor; `divstudy wiring`):

| flip-flops, wiring | ss 3.0 GHz | ss 3.25 | tt 3.0 | ff 3.0 | tt 2.44 | ff 2.44 (DIV_IDD) |
|---|---|---|---|---|---|---|
| 2x, x0 (schematic) | ok, 173 uA | ok, 183 uA | ok, 218 uA | ok, 275 uA | ok, 181 uA | ok, 232 uA |
| 2x, x0.15 | ok, 188 uA | ratio 6 | ok, 239 uA | ok, 300 uA | ok, 199 uA | ok, 253 uA |
| 2x, x0.25 | ok, 192 uA | ratio 8 | ok, 253 uA | ok, 317 uA | ok, 211 uA | ok, 267 uA |
| 2x, x0.5 | ratio 14.5 | no output | ok, 286 uA | ok, 358 uA | ok, 241 uA | ok, 301 uA |
| 2x, x1 (compact layout) | no output | no output | ratio 8 | ok, 436 uA | ok, 295 uA | ok, 367 uA |
| 1x, x0 (schematic) | ok, 125 uA | ok, 133 uA | ok, 161 uA | ok, 210 uA | ok, 135 uA | ok, 180 uA |
| 1x, x0.15 | ok, 141 uA | ratio 5.5 | ok, 183 uA | ok, 236 uA | ok, 153 uA | ok, 201 uA |
| 1x, x0.25 | ratio 6 | ratio 8 | ok, 197 uA | ok, 253 uA | ok, 165 uA | ok, 214 uA |
| 1x, x0.5 | ratio 16 | no output | ok, 229 uA | ok, 294 uA | ok, 194 uA | ok, 248 uA |
| 1x, x1 | no output | no output | ratio 12 | ok, 369 uA | ok, 244 uA | ok, 314 uA |

Without wiring, the helper front end has real margin, unlike the design as committed: with the
`design.DIV` flip-flops (1x) it divides at ss 3.25 GHz (the committed design fails from
3.125 GHz) for 180 uA at ff 2.44 GHz.  With wiring, ss 3.0 GHz passes only up to about a
quarter of the compact layout's wiring with 2x flip-flops (0.15x with 1x), and ss 3.25 GHz
already fails at 0.15x.  The compact layout is at 1x.  These are spot points, not the
checker's DIV_FMAX sweep (every point from 2.0 GHz up).  A pass here is necessary for the
row, not sufficient; the full sweep at 0.15x and 0.25x is under "Why nothing was laid out".

The flip-flops alone, clocked by an ideal 0..VDD trapezoid with sharp edges (0.12 T), full
wiring (`divstudy ffclock`):

| flip-flops, inter-stage inverter | ss 3.0 GHz | ss 3.5 | tt 4.0 | ff 4.0 |
|---|---|---|---|---|
| 1x, 0.5/1.0 (as designed) | no output | no output | no output | ok, 185 uA |
| 2x, 0.5/1.0 | no output | no output | ok, 199 uA | ok, 250 uA |
| 2x, 1.0/2.0 | ratio 16.5 | no output | ok, 218 uA | ok, 263 uA |
| 3x, 1.0/2.0 | ok, 176 uA | ratio 17 | ok, 278 uA | ok, 319 uA |

So with the compact layout's wiring **the flip-flops by themselves need 3x width to toggle at
ss 3.0 GHz, even with a perfect clock**.  That costs 176 uA at ss 3.0 GHz (1.08 V) before any
front end or clock driver.

Supply current split, helper front end with 2x flip-flops, 2.44 GHz (`divstudy power`;
separate supplies; averaged over the measured window; "front end" = x, y and the first chain
inverter):

| case | total | front end | clock driver | flip-flop 1 | inter-stage + output inverters | flip-flop 2 |
|---|---|---|---|---|---|---|
| tt, full wiring | 295 uA | 92 | 60 | 71 | 37 | 34 |
| ff, full wiring | **367 uA** | 135 | 70 | 82 | 42 | 38 |
| tt, no wiring | 181 uA | 66 | 32 | 40 | 24 | 18 |
| ff, no wiring | 232 uA | 103 | 37 | 45 | 27 | 20 |

**Hand vs simulation.**
- *Current.* The hand C V f figure with full wiring is 237 uA at tt and 261 uA at ff; the
  simulation gives 295 and 367 uA, 24 % and 41 % more.  The difference is current the C V f
  count leaves out:
  - the helper stage's crowbar (the rising side's PMOS fights the helper until the other
    side has fallen).  The front-end supply carries 92 uA at tt against the 59 uA C V f of x,
    y and s1.
  - short-circuit current in the flip-flops and the clock driver.
  - at ff, the PHASE_LOAD PMOS leak (11.8 uA per phase while it is high).
- *Stage 1.* The estimate (at most 4.8 fF on the first node) is borne out.  With about
  5.5 fF (3 fF wiring, a 0.3/0.6 gate, drains) and no helper, x falls to only 0.27 V within a
  half period at tt 2.44 GHz.
- *s1.* The estimate that s1 needs about 125 uA (a 0.7/1.4 um inverter, not 0.4/0.8) is borne
  out: s1 swings only 0.01-0.66 V at ss 3.0 GHz.
- *Flip-flop.* The hand budget of about 40 ps per stage predicted that 1x flip-flops fail with
  their wiring.  The ideal-clock runs show that even 2x is not enough at ss.

One more structure, to take the clock chain and its 19 fF clk node out: x and y clock a
C2MOS master-slave divide-by-2 directly, as complementary clocks.  It is a clocked inverter
qb -> m, transparent while x is high; a clocked inverter m -> q, transparent while y is high;
and an inverter q -> qb.  Each of x and y carries one NMOS and one PMOS clock gate, so the two
are loaded alike.  The second divide-by-2 stays a TSPC (`divstudy c2mos`; wiring: x, y, m,
qb 3 fF, q 5, clk2 9, q2 9, the stack nodes 0.5 fF each; flip-flop internal as above):

| candidate | ss 3.0 GHz | ss 3.25 | tt 3.0 | ff 3.0 | tt 2.44 | ff 2.44 |
|---|---|---|---|---|---|---|
| C2MOS 0.5/1.0, helper 0.2, no wiring | ok, 86 uA | ok, 91 uA | ok, 115 uA | ok, 159 uA | ok, 97 uA | ok, 138 uA |
| C2MOS 0.5/1.0, helper 0.2, wiring x0.25 (TSPC 1x) | ratio 5.5 | ratio 8 | ok, 134 uA | ok, 181 uA | ok, 114 uA | ok, 157 uA |
| C2MOS 0.5/1.0, helper 0.2, wiring x0.25 (TSPC 2x, MID 1.0/2.0) | ratio 6.5 | ratio 8 | ok, 150 uA | ok, 206 uA | ok, 131 uA | ok, 179 uA |
| C2MOS 0.5/1.0, helper 0.2, wiring x0.5 (TSPC 2x, MID 1.0/2.0) | ratio 8 | ratio 10 | ratio 4.78 | ok, 229 uA | ok, 146 uA | ok, 196 uA |
| C2MOS 0.5/1.0, helper 0.2, full wiring (TSPC 2x, MID 1.0/2.0) | ratio 12 | ratio 15.5 | ratio 5.5 | ratio 4.56 | ratio 4.89 | ok, 232 uA |
| C2MOS 0.7/1.4, helper 0.25, full wiring (TSPC 2x, MID 1.0/2.0) | ratio 12 | ratio 14 | ratio 6 | ok, 297 uA | ok, 188 uA | ok, 253 uA |
| C2MOS 0.3/0.6, no helper, full wiring | ratio 19.5 | ratio 24 | ratio 15 | no output | ratio 10.5 | ratio 13.3 |

Without wiring this is the lightest divider found: 97 uA at tt and 138 uA at ff (2.44 GHz),
and it still divides at ss 3.25 GHz.  With wiring it fails at ss, even at 0.25x, where the
helper front end with 2x TSPC flip-flops passes ss 3.0 GHz.  The clock gates, 1.5 um per
clock node, sit on the stage-1 nodes, which the hand analysis allows under 1 fF of extra
load.  Its advantage is current only (179 uA at ff at 0.25x wiring, against 267 uA).

#### Why nothing was laid out

The brief's gate was not to lay out a circuit that cannot work with its wiring.  No candidate
met DIV_FMAX at ss with the compact layout's wiring, and none met DIV_IDD at ff with it: the
best gives 367 uA against the 300 uA limit and divides at ss 3.0 GHz only at a quarter of
that wiring or less.  The extracted divider would fail as the present one does, so no layout was drawn.
The figures that bind the next step:
- **Wiring.** The helper front end with 2x flip-flops meets ss 3.0 GHz and the ff current
  (267 uA) only at **0.25x the compact layout's wiring**.  That is about 0.75 fF per
  front-end link, 2.5 fF on clk and q1, and about 1.2 fF on each flip-flop internal node.
  The full DIV-row sweep of `divbench` (`divstudy rows`; every point from 2.0 GHz up)
  confirms it:

  | wiring | corner | DIV_RATIO | DIV_FMAX | DIV_IDD at 2.44 GHz |
  |---|---|---|---|---|
  | x0.25 | tt | 4 | 4.0 GHz | 0.211 mA |
  | x0.25 | ss | 4 | **3.0 GHz** (limit 2.98: 0.02 margin, as the present schematic) | 0.170 mA |
  | x0.25 | ff | 4 | 5.0 GHz | **0.267 mA** |
  | x0.15 | tt | 4 | 4.0 GHz | 0.199 mA |
  | x0.15 | ss | 4 | 3.125 GHz | 0.160 mA |
  | x0.15 | ff | 4 | 5.5 GHz | 0.253 mA |

  So 0.25x is the most wiring this candidate tolerates, with the same thin ss margin as the
  present schematic; 0.15x buys one sweep step.  The generator style (metal2 stubs, metal3
  channel tracks, metal4 drops between the device row and the flip-flop row) cannot get
  there.  The `tspc_div2` cell *alone* (Magic capacitance-only extraction of
  `build/layout/tspc_div2.mag`, same set-up as `ringvco.pex`; `divstudy ffcaps`) already
  carries clk 5.0, qb 4.6, x 3.6, y 3.6, a 1.2, b 1.1 and c 1.5 fF.  That is about half of
  the 10 fF on clk and q1 in div4, and about 3x the 0.25x target on x and y.  Reaching it
  needs a standard-cell-like flip-flop with poly/metal1 local routing, and the clock driver
  abutting flip-flop 1 (its clk net inside one cell, not a drop).
- **Current.** Even without wiring, the front end takes 103 uA at ff (44 % of the total).  A
  second helper-style stage, or sizes beyond those above, would break DIV_IDD before fixing
  DIV_FMAX.  Helper widths of 0.15-0.4 um were tried in exploratory runs that are not in the
  study script, with other chains and 2x flip-flops.  None passed ss 3.0 GHz with full wiring.
  0.2 um drew the least current for the same passes (0.3 um: table above).
- **Phase load.** A stronger first stage (a bigger input inverter) would need every ring
  phase loaded alike.  With the core's band already missed after extraction (README), that
  is not available.

#### State at the end of the fourth step (re-run, design and layout unchanged)

`make div-sim` (66 runs, 237 s on 3 cores) and `make div-pex` (layout rebuilt, extracted,
66 runs, 207 s on 3 cores), CI corners:

| corner | DIV_FMAX schematic / extracted | DIV_RATIO 2.0-3.0 GHz schematic / extracted | DIV_IDD at 2.44 GHz schematic / extracted |
|---|---|---|---|
| tt, 27 C, 1.20 V | 4.0 GHz PASS / fails at 2.0 GHz | 4 / no output | 0.0981 mA PASS / no divide-by-4 (no output) |
| ss, 125 C, 1.08 V | 3.0 GHz PASS / fails at 2.0 GHz | 4 / no output | 0.0849 mA PASS / no divide-by-4 (output stuck) |
| ff, -40 C, 1.32 V | 5.0 GHz PASS / fails at 2.0 GHz | 4 / 5.7 at 2.0 GHz, 13 at 2.44 GHz | 0.1157 mA PASS / no divide-by-4 (counts 13) |

Schematic 9 passed, extracted 0 passed and 9 failed, as before this step.  The div4 layout
tests (`tests/test_layout_periphery.py -k div`: kit and Magic DRC, LVS with sizes, guard
ring, planted open) pass, 4 tests in 58 s on 2 cores.

### Open (for the next step)

- A divider layout with about a quarter of the compact layout's wiring per node
  (previous section), then the helper front end above.  It passes every schematic point
  without wiring and keeps the phase load at PHASE_LOAD on p1 and n1.  The C2MOS
  divide-by-2 clocked by x/y directly draws less (97 / 138 uA at tt / ff without wiring).
  It needs even less wiring than that: it fails ss 3.0 GHz at 0.25x.  The study script is the
  entry point: `ringvco/divstudy.py`.
- Superseded by the fourth step: the feedback pair at L 1 um (it belongs to the AC-coupled
  front end, which the fourth step replaces).
- The old note that the DIV_IDD row reads a value from a divider that counts wrong is
  obsolete: the row now needs a divide-by-4 at 2.44 GHz (`divbench.idd_value`,
  `tests/test_div4.py`).
