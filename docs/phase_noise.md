# Phase noise of the ring core (schematic, transient noise)

Module `ringvco/pnbench.py` (method in its docstring), `make pn-short` (CI corners, short
form), `make pn` (full form, **not run yet**). Results: `build/results/schematic_pn.csv`
(rows `CORE_PN,<corner>,schematic,<L(1 MHz)>`) and `build/results/pn_short.json`.
Numbers below: short form, 2026-12 run, tt/ss/ff of `spec/corners.csv`, centring code and
Vtune for 2.44 GHz from `build/bench_detail.json` (`make sim`).

**Headline: L(1 MHz) is about -62 dBc/Hz at every CI corner, 23 dB worse than the -85 dBc/Hz
limit. The white device noise of the ring alone gives -89 dBc/Hz; the low-frequency noise of the
ring bias voltage vbp (about 39 nV/rtHz at 1 MHz, with a pole near 31 MHz) sets the result
through the ring's sensitivity df/dvbp of about -29 GHz/V. The device flicker noise alone would
also fail: about -77 dBc/Hz.** CORE_PN stays in `ringvco.brief.PENDING`: the cross-check
against a direct all-sources Welch measurement (full form) has not been run yet (see
"Not done").

![L(f)](phase_noise.png)

## 1. Noise mapping (.noise -> trnoise)

- Device classes are read from `.subckt stage` of the xschem netlist (kit model, W/L/ng/m and the
  gate's role: `in` main, `sk` feed-forward, `out` latch, `vbp` the ring source MSRC). A change
  of `design.CORE` is picked up automatically.
- Bias: from a clean transient of the oscillating core, at instance x1. A switching device is
  taken at the two instants when its drain node crosses mid-level (rising and falling), with
  every terminal at its simulated voltage at that instant. In this ring the input is then close
  to a rail: one device conducts about 66-95 uA and the other is off. MSRC (its drain is the rail
  vr) is taken at the mean voltages.
- `.noise` of the drain current (drain held by a voltage source, read out with an H source).
  The stationary equivalent is the **mean of the densities at the two crossings**. The
  assumption is that the impulse sensitivity is concentrated at the node's two transitions with
  equal weight. This is the cyclostationary-to-stationary approximation. It over-injects
  while a node is held at a rail, where the sensitivity is small. The error is estimated at
  +-3 dB per source and has not been measured.
- Fit `S = S_w + K_f/f^a` on 1 kHz-1 GHz (max fit error < 0.02 dB; a = 1.00). At tt: main n 2/0.13
  2.5 pA/rtHz with flicker corner 26 MHz; main p 3/0.13 3.0 pA/rtHz with corner 68 MHz;
  MSRC 7.4 pA/rtHz with corner 3 MHz. The latch devices carry < 1 uA at the crossings.
- Mapping (ngspice `trnoise(NA NT NALPHA NAMP)`, NT = transient step 10 ps):
  `S_w = 2 NA^2 NT`, `K_f/f^a = 2 NAMP^2 NT^(1-a)/(2 pi f)^a` (a = 1: `NAMP^2/(pi f)`).
  The white part was first measured on a resistor (2.0e-17 A^2/Hz expected, 1.93-1.99e-17 A^2/Hz measured). The 1/f part
  matches Kasdin's generator (measured c = 0.29-0.33 vs 1/pi).
- **Check** (`verify_map`, `tests/test_pnbench.py`): the same biased device in a transient
  (noiseless model plus its trnoise source, 2 us, setseed 1), Welch PSD of the drain current vs
  the `.noise` density, in the bands 10-30 MHz, 30-100 MHz, 0.1-0.3 GHz, 1-3 GHz and 3-10 GHz.
  Tolerance 1 dB, applied in the bands whose own statistical spread is <= 0.35 dB
  (dof ~ 2 B T). In the map run every class was within 0.84 dB in every band. In the pytest run
  the 10-30 MHz band (sigma ~0.7 dB for 2 us) came out at -1.01 dB, so that band is only reported.
  The flicker mapping is therefore checked mainly where flicker and white noise are comparable
  (30-100 MHz), and on a resistor.
- Bias noise: `.noise` of v(vbp) of the whole core **at its DC operating point**. That is the
  ring's even-mode equilibrium, not the oscillating state, so this is an approximation.
  Fit `(S_w + K_f/f^a)/(1+(f/f_p)^2)` on 10 kHz-3 GHz, within 2.2 dB up to 1 GHz (the fit
  reports up to 5 dB at the band edge, > 30 dB below the low-frequency level). At tt: 28 nV/rtHz
  white plus flicker, f_p = 31 MHz.

## 2. Ring bench and 3. phase-noise estimates

The core netlist is post-processed: one trnoise source drain-source per stage transistor
inside `.subckt stage`, so the four instances get independent streams. Each source has the
density of its class. Then: 20 ns settle, record, the rising mid-level crossing of each of
the 8 phases, and `ringvco.phasenoise`.

Why L(f) is split into two parts. A first run with every source (white + flicker + vbp) gave
successive periods correlated with rho1 = 0.75-0.88: the frequency noise is low-frequency
(flicker corners 25-77 MHz, vbp pole 31 MHz). The white-FM jitter conversion is then wrong (it
underestimated by about 8 dB or more). A Welch estimate needs offsets below about 10 MHz,
i.e. records of >= 4 us, about 1 h of ngspice per run on this machine. So:

- **L_white**: transient with the **white device noise only**. Periods are then nearly
  uncorrelated (rho1 = -0.09 to -0.17), so the jitter conversion `L = f0^3 sigma_T^2/df^2`
  applies; the slightly negative rho1 shows a small white-PM part, which makes this estimate
  a little pessimistic.
- **L_qs**: quasi-static FM of the slow sources, valid for f << f0:
  `L(f) = sum_x n_x (df/dx)^2 S_x(f) / (2 f^2)`. The sources x are the flicker part of each stage
  transistor (n_x = 4 stages x members of the class) and v(vbp). The sensitivities come from
  central differences of clean transients: +-4 uA DC drain-source on one device, and
  +-2 mV in series with the ring's vbp pin. At tt: df/dI = -1.45 MHz/uA (n side),
  +1.46 MHz/uA (p side), -2.9 MHz/uA (MSRC); df/dvbp = -29 GHz/V.
- `L(1 MHz) = L_white (+) L_qs` (power sum).

| corner (devices, T, VDD) | f0 [GHz] | L_white(1 MHz), jitter | L_white, Welch | L_qs(1 MHz) (vbp / devices flicker) | **L(1 MHz)** | P_core [mW] | FoM [dB] | 165 - FoM |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.20 V | 2.461 | -89.0 | not resolved | -62.0 (-62.1 / -77.4) | **-62.0** | 0.865 | 130.3 | 34.7 |
| ss, 125 C, 1.08 V | 2.468 | -88.8 | not resolved | -61.7 (-61.7 / -78.0) | **-61.6** | 0.813 | 130.4 | 34.6 |
| ff, -40 C, 1.32 V | 2.457 | -89.7 | not resolved | -63.3 (-63.5 / -78.3) | **-63.3** | 0.925 | 131.5 | 33.5 |

FoM = -L(1 MHz) + 20 log(f0/1 MHz) - 10 log(P/1 mW), where P = VDD x CORE_IDD (from `make sim`).
With the white device noise alone the FoM is 157.4/157.6/157.9 dB. That is 7-8 dB from the
~165 dB ring limit, a plausible figure for a current-starved ring, and it agrees with the hand
model (Hajimiri-Lee, white only: -86 dBc/Hz at tt). The device flicker column sums the
six inverter classes (all 48 inverter transistors) plus the four MSRC.

**Welch method**: not available in the short form. With 245 edges per phase (100 ns), the RBW
is 230 MHz, above the 300 MHz top of the fit band. The full form (600 ns x 2 seeds, RBW
about 29 MHz, fit band 86-300 MHz) is written but was not run. Note that above the vbp pole
(31 MHz) the all-sources spectrum is no longer 1/f^2, so a Welch figure from 86-300 MHz may only
confirm the white part.

## 4. Short and full forms, linearity, uncertainty

- Noise scale K: the white-only transient was run at K = 1 and K = 3 (tt). L - 20 log K agreed
  within **0.35 dB** (tolerance 1 dB), so the run is linear at K = 1 and 3. The reported figure
  uses K = 1. Scaling buys nothing here: the numerical floor is far below the signal (a run with
  every source at zero amplitude gave sigma_T = 0.05 ps, -104 dBc/Hz equivalent, 15 dB below
  L_white). With every source at K = 10, f0 moved by 1.6 % and the result depended on the step
  (10 vs 5 ps: 1.6 dB), i.e. K = 10 is not linear.
- Uncertainty of L_white (jitter, 8 phases x 245 periods): statistical about +-0.4 dB; small
  white-PM bias pessimistic. The step (10 ps) dependence at K = 1 is **not measured** (the 5 ps
  run was stopped for time).
- Uncertainty of L_qs: vbp density at the even-mode DC point (unknown, probably a few dB);
  quasi-static sensitivity of a switching device's flicker (the DC-injection sensitivity times
  the crossing-averaged density; +-3 dB); vbp fit +-0.6 dB near 1 MHz. None of these comes close
  to the 23 dB gap to the limit.
- Short form (`make pn-short`): mapping at the op bias (no transient check), 48 sensitivity runs,
  white-only ring 100 ns at K = 1 per corner plus K = 3 at tt. **Measured 6 min 41 s wall on 3
  processes (400 s in the module), on a machine shared with about 16 other ngspice processes.
  That is over the 5 min / 2 core target**: about 10-13 min on 2 cores. Options: one-sided
  sensitivities (half the 48 runs), sensitivities only for the n side, p side and vbp (3
  classes are enough: df/dI is the same for every device on a node, as measured), t_set 15 ns.
- The mapping test (`tests/test_pnbench.py`): one class at tt, 2 us, about 1 min.

## Not done / open

- The full form (`make pn`) was not run, so the short form is not yet validated against a direct
  Welch measurement at a resolvable offset. Needed: one all-sources run of >= 4 us at tt,
  about 1 h per seed, with the Welch L(f) at 3-10 MHz compared with L_white (+) L_qs at the same
  offsets.
- vbp noise in the oscillating state (instead of the even-mode DC point), e.g. from the
  all-sources transient (PSD of v(vbp)).
- The 1/f^3 part below the flicker corner and L(f) above about -20 dBc/Hz at low offsets
  (10-100 kHz in the plot) are outside small-angle validity. The plot's low-offset end is
  illustrative only.
- Design consequence (for the core owner, not changed here): filter the ring's vbp (RC pole
  << 1 MHz, e.g. a series rhigh and a MOS capacitor, a 20 dB gain needs a pole at about 100 kHz)
  and/or reduce the bias-chain noise. Longer L on the ring inverters would lower their flicker
  (corners 25-77 MHz). Even with vbp ideal, the devices' flicker gives about -77 dBc/Hz, so both
  are needed to reach -85.
