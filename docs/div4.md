# Divide-by-4 (issue 6)

`ringvco/div4.py` writes `xschem/div4.sch` and `xschem/tspc_div2.sch` (and symbols) from the
`DIV` dict in `ringvco/design.py`; they are kept out of `ringvco.cells.CELLS`, so the core's
schematics and netlist are unchanged. `make div-sim` netlists, runs `ringvco/divbench.py` at the
CI corners and runs the checker on `build/results/div4.csv`. Test: `tests/test_div4.py`.

## Topology

ring phase -> **input buffer** (the PHASE_LOAD inverter, n 0.5/0.13, p 1.0/0.13 on VDD: exactly
the load the core benches put on every phase) -> **restoring inverter** (n 0.3, p 1.0) -> clk ->
**TSPC /2** -> inverter -> **TSPC /2** -> output inverter. Each TSPC stage is the 9-device
positive-edge D flip-flop (stage 1 p-p-n, stage 2 precharged y, stage 3 output) with D = its own
output qb. Every device is a kit `sg13_lv` device at L = 0.13 um; no ideal element.

Why the restoring inverter: a ring phase does **not** swing to VDD. The ring is current-fed and
its inverters sit on the ring rail, so a phase swings 0..VR. Measured on the core's own
operating-point bench at 2.44 GHz (`op_<corner>`, v(p1)): VR_high = 0.83 / 0.89 / 0.77 V at
tt / ss / ff, with 10-90 % rise times of 100-105 ps. A VDD-supplied inverter driven that way never
turns its PMOS off. Its output low is only 0.35-0.5 V (tt), and at 1.2 V a plain second inverter
does not see that as a low. The restoring inverter has a weak NMOS, which puts its threshold
between that low and VDD.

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

*Current* (C V f). At f_in, the buffer output (about 3 fF) and clk (clock gates 2.3 um plus
drains, about 4 fF) switch. At f_in/2, FF1's internal nodes (about 12 fF) and clk2 (about 4 fF)
switch. At f_in/4, FF2 (about 12 fF) and the output (10 fF load plus 2 fF) switch. C_eff is
7 + 8 + 6 = about 21 fF, and 21 fF x 1.2 V x 2.44 GHz = 61 uA. The buffer's PMOS conducts
through the high phase (its Vgs is VR_high - VDD = -0.37 V) and the restoring inverter's NMOS
through the ratioed low, which adds about 10-20 uA of crowbar current. The estimate is about
75 uA at tt. The spec model's 0.117 mA (4 nodes x 10 fF) is conservative.

## Results (schematic, CI corners; `make div-sim`, 54 runs, 64 s on 2 cores)

| corner | T, VDD, phase high | DIV_RATIO 2.0-3.0 GHz | DIV_FMAX (GHz) | DIV_IDD @2.44 GHz (mA) |
|---|---|---|---|---|
| tt | 27 C, 1.20 V, 0.83 V | 4 | 3.5 (limit 2.98) PASS | 0.073 (max 0.3) PASS |
| ss | 125 C, 1.08 V, 0.89 V | 4 | 3.5 PASS | 0.064 PASS |
| ff | -40 C, 1.32 V, 0.77 V | **FAIL** (no output at 2.5-3.0 GHz) | **2.44 FAIL** | 0.079 PASS |

Hand vs simulation: the current matches (75 uA estimated, 73 uA at tt). For speed, the same
divider driven rail to rail (0..VDD) reaches 5.0 GHz at tt, 3.0 GHz at ss and more than 6 GHz
at ff. That is close to the estimate at tt, but ss is slower than estimated (3.0 vs 3.5 GHz).
With the ring's swing, the input conditioning sets fmax, as expected. At ff it fails outright:
VDD is at its highest (1.32 V) and the phase at its lowest (0.77 V), so the buffer's output low
never drops under the restoring inverter's threshold fast enough above 2.44 GHz.

## What does not work / open

- **ff fails DIV_RATIO and DIV_FMAX.** This is an architectural problem, not a matter of sizing.
  A VDD-supplied static inverter cannot take a 0..0.77 V input at VDD = 1.32 V. The ratioed
  restoring inverter was swept: (n, p) = (0.3, 1.5), (0.2, 1.5), (0.3, 1.0), (1.0, 1.0),
  (0.5, 3.0). The best, (0.3, 1.0), reaches 2.44 GHz at ff. Candidates for the fix: an
  AC-coupled, self-biased (resistive-feedback) input inverter, or a level shifter whose
  reference is the ring rail `vr`. Both change what the phase sees (not exactly the PHASE_LOAD
  inverter any more) or need the vr port, so the core owners must decide.
- The same issue applies to **every** other phase load. The core benches load the phases with
  VDD-supplied inverters, and any later block (mux) that takes a phase at VDD will meet it.
- The input source is a trapezoid with the ring's measured swing and edge rate, not the ring
  itself. A closed-loop check (core + divider on one phase) is still to be done.
- Only the CI corners were run (sf/fs not run). The flip-flop is dynamic: a very low input
  frequency, or a stopped ring, leaves qb floating. That is fine at 2 GHz and above, but not
  characterised below.
