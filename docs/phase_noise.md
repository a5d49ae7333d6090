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

**Core revision 2** (ring L 0.15 um, latch 0.25, sources 144 um, DAC at L 0.7; `make pn-short`,
2026-12-16, centring code and Vtune of `make sim`): L(1 MHz) = **-63.3 dBc/Hz at tt
(27 C, 1.20 V), -63.3 at ss (125 C, 1.08 V), -64.0 at ff (-40 C, 1.32 V)**, still about
21 dB over the limit; the vbp bias term still dominates (vbp 17 nV/rtHz white at tt, but
df/dvbp rose to -35.5 GHz/V with the wider sources). The tables below are revision 1.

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

## Bias-noise remedies

Study module `ringvco/pnbias.py` (run-time netlist post-processes of
`build/netlist/vco_core.spice`; `ringvco/design.py` and `cells.py` are unchanged). Results in
`build/pnb/*.json`. Unless stated otherwise: **tt, 27 C, 1.20 V**, code 7, Vtune 0.5345 V
(the `make sim` centring point). "L_bias" is the quasi-static bias part,
`L = sum_g (df/dv_g)^2 S_g(1 MHz) / (2 (1 MHz)^2)`. S_g is the `.noise` density of each
ring-source gate node at the DC point. df/dv_g comes from +-2 mV series steps in clean
transients of the same netlist.

### B1. Validation of the -62 dBc/Hz figure (task 1)

**Bench.** Only the fitted vbp noise is injected: trnoise, then an RC at f_p = 31 MHz, in series
with the ring's vbp pin, exactly as `pnbench.noisy_netlist(bias_noise=True)` does it. No device
noise. The record is 2 us after 20 ns of settling, step 10 ps, seed 1, 4918 periods
(tt, 27 C, 1.20 V, f0 = 2.460 GHz). The run took 21 min.

**Method.** The instantaneous frequency is taken once per period and averaged over the 8
phases. It is compared with the injected voltage v(nzbf) sampled at the same instants
(Welch, RBW 3.6 MHz).

| band | measured df/dv (cross-spectrum) | coherence | S_f measured / (df/dv)^2 S_v,fit | injected S_v measured / fit |
|---|---|---|---|---|
| 1-3 MHz (1 bin) | -29.6 GHz/V | 0.999 | -0.67 dB | -0.80 dB |
| 3-10 MHz | -29.2 GHz/V | 0.999 | +0.99 dB | +0.95 dB |
| 10-30 MHz | -27.4 GHz/V | 0.999 | -0.06 dB | +0.06 dB |
| 30-100 MHz | -15.7 GHz/V | 0.997 | -1.42 dB | +0.50 dB |

- The transfer matches the sensitivity run (-29.2 GHz/V) within 0.4 GHz/V up to 10 MHz. Above
  30 MHz it rolls off: the ring has its own response to vbp, through the rail vr and MCR.
- The S_f deviations follow the random deviations of the injected realisation (right-hand
  column). They are statistical, not a model error.
- **L(1 MHz) from the measured S_f** (1-10 MHz, carried to 1 MHz along the fitted S_v shape) is
  **-61.5 dBc/Hz**. The quasi-static figure is **-62.1 dBc/Hz**, so the two **agree within
  0.6 dB**.
- **Single-period jitter conversion: -79.6 dBc/Hz, wrong by 18 dB.** Successive periods are
  correlated (rho1 = 0.994). The FM noise is white only up to about 31 MHz, so its correlation
  time (about 5 ns) is much longer than one period (0.41 ns). The white-FM jitter relation holds
  only for the jitter accumulated over tau >> 1/(2 pi f_p). At N = 200 periods (81 ns) the
  apparent S_f is 9.3e5 Hz^2/Hz, i.e. -63.3 dBc/Hz, 1.2 dB from the quasi-static value. For
  bias noise, the period-jitter form of `pnbench` must not be used; the quasi-static form is
  right.

**vbp density, oscillating vs DC point** (`pnbias oscdc`, tt). The chain's noise (reference,
DAC, V-to-I) reaches vbp as a current into the replica node. Its low-frequency transfer
dvbp/dI was measured with a +-0.5 uA DC sink at vbp:

- oscillating: -1782 Ohm; DC even-mode point: -1985 Ohm. That is **-0.94 dB** in density when
  oscillating.
- vbn (the DAC gate) is the same in both states (0.2967 V), so the chain devices sit at the same
  bias and have the same noise.
- The ring rail differs a lot: vr = 0.836 V oscillating vs 1.129 V at the DC point. x follows
  it only partly (0.886 vs 1.081 V).
- So the oscillating bias part is about **-62.9 dBc/Hz** (tt) instead of -62.0. This is
  quasi-static (valid at 1 MHz, well below the 31 MHz pole). The MREF and OTA sources were
  not measured separately.

### B2. Hand analysis (task 2)

**Requirement.** At tt the ring-source gm/I is 13.8 /V (4 x 125 uA, 6.9 mS). df/dvbp is
-29.2 GHz/V, so d ln f / d ln I_ring = 0.86.

- L_bias <= -95 dBc/Hz at 1 MHz needs S_f <= 632 Hz^2/Hz, i.e. a relative ring-current noise
  **delta_I/I <= 1.19e-8 /rtHz**, which is 0.86 nV/rtHz at vbp.
- Today it is 5.4e-7 (38.9 nV x 13.8 /V). The gap is **33 dB**.

**Per device.** A device k of the chain with branch current I_k contributes

    (delta_I/I)_k^2 = a_k^2 [ 4kT gamma_k (gm/I)_k / I_k  +  (gm/I)_k^2 K_F,k / (C'ox W_k L_k f) ]

- a_k is the current gain of that device's noise into the replica node, divided by the gain
  of its signal:
  - 1 for a simple mirror;
  - 1.44 for vref's PMOS mirror, because MND carries MP3 - MNC2 = 6.0 - 1.8 uA;
  - the path's share of the ring current (DAC 0.82, V-to-I 0.18).
- The white part falls with current only as 1/I, at fixed gm/I.
- The flicker part does not depend on current at all. It falls only with lower gm/I or a
  larger gate area.
- Check against `.noise` for MP1 (5.8 uA, gm/I 9.7): 1.44 x sqrt(4kT gm)/I = 2.4e-7 sqrt(gamma).
  The simulated channel-thermal part is 2.33e-7 (gamma about 0.94). The kit's PSP also
  reports a flat `igig` term of about half that amplitude, plus flicker (12 nV of the 22 nV at
  vbp).

Contributors at vbp, tt, 1 MHz (nV/rtHz, and the L they would give alone):

| group | nV/rtHz | L alone | largest devices (nV/rtHz) |
|---|---|---|---|
| vref | 34.6 | -62.9 | MP1 22.3, MP3 17.2, MND 13.3, RREF 9.5, MNC2 8.6 |
| repbias | 16.5 | -69.3 | MREF 13.6, MLB 7.1, MLA 4.6 |
| trimdac | 5.6 | -78.7 | MB 4.0, ML2 3.0 |
| vtoi | 3.0 | -84.2 | RT 1.4, OTA 1.1-1.3 each |

**Sizing alone cannot reach -95.**

- One device at gm/I = 5 /V (strong inversion, about the practical limit at 1.2 V) carrying
  the whole reference needs **I >= 4kT (gm/I) / (1.19e-8)^2 = 0.59 mA** of white noise
  alone, before flicker and with a single device in the chain.
- The replica MREF by itself (37.6 uA, gm/I 14.8, white 9.4e-8) is 18 dB above the target.
- CORE_IDD leaves 0.78 mA. Reference, DAC and replica would each need this current, so
  the -95 target is out of reach by current and sizing.
- What sizing can do is remove the excess of the reference: vref branches at 5.8 uA with
  gm/I up to 18 (MND), and the subtraction gain of 1.44. This is worth about 5-7 dB (see
  B3, V1). After that the replica MREF (-72 dBc/Hz alone) sets a floor.

**RC filter between the replica and the ring gates.**

- With series R and shunt C (C includes about 0.8 pF of MSRC gates), at f >> f_p:
  `S_vbpf = S_chain/(w R C)^2 + 4kT/(R w^2 C^2) + 4kT R_esr`.
- For -95 dBc/Hz with df/dv about 24 GHz/V, the budget is S <= 1.1e-18 V^2/Hz:
  - chain term: RC >= 8 us (f_p <= 20 kHz);
  - resistor term (half the budget): **R C^2 >= 8e-16 s F**, e.g. 10 MOhm with 9 pF, or
    50 MOhm with 4 pF;
  - capacitor ESR <= about 25 Ohm. The channel of a MOS capacitor is that ESR: a 20 x 20 um PMOS
    capacitor gave 12 nV/rtHz at vbpf, and 0.5 um fingers were needed.
- **Capacitance and leakage.** A thin-oxide PMOS capacitor at |Vgs| = 0.45 V gives about
  10 fF/um^2 (W = L = 10 um device; the 0.5 um-finger device of V2 measured 4.2 fF/um^2) and
  leaks 1.2 pA/um^2 (kit PSP). The MSRC gates leak about 57 pA each. The triode MOS resistor's
  own gate leaks 0.36 nA.
- The leakage flows through R and offsets the ring gate: `dV = I_leak R`. Roughly
  **dV x A_cap >= 10 V um^2 for -95**, e.g. 1000 um^2 with 10 mV, i.e. about -250 MHz (-10 %).
  The offset moves with temperature and corner.
- **Start-up.** The bias must settle within 100 periods (about 40 ns) while tau is microseconds.
  R therefore needs a bypass, and a timer must open it. A bypass that conducts only at large
  |v| (anti-parallel diodes) leaves up to about |Vt| of error that then decays with tau; it does
  not meet the spec.
- **The tune path.** The V-to-I sinks its current at the same vbp node. A filter in front of
  the ring gates would put a pole of a few kHz into the PLL's VCO gain, so the V-to-I must
  bypass the filter (V2 gives it its own diode MREFT and ring source MSRCT).
- That tune path then carries its own noise, about -83 to -84 dBc/Hz (V-to-I plus MREFT, tt).
  It is proportional to its share of the ring current (about 18 %).
- So **even with an ideal filter the bias part is limited to about -83 dBc/Hz**, unless the
  tune share or the V-to-I noise is cut by about 12 dB.

### B3. Simulated variants (task 3)

The codes are chosen so that f0 is near 2.44 GHz (the filter variants were not re-centred).
Start-up uses `ringvco.benches.deck_start` (mismatch seed 1, Vtune 0.6 V, short form 50 ns);
in the filter variants the bypass opens at 30 ns. The pushing is `benches.op_point`, with
15 ns VDD steps of +-50 mV.

| variant | corner (T, VDD) | code | f0 [GHz] | I_core [mA] | L_bias(1 MHz) | start ramp / even [periods] | push [GHz/V] |
|---|---|---|---|---|---|---|---|
| today (base) | tt (27 C, 1.20 V) | 7 | 2.461 | 0.721 | -61.9 | 78.2 / 16.5 | 0.35 |
| today (base) | ss (125 C, 1.08 V) | 8 | 2.468 | 0.752 | -61.6 | 81.2 / 18.6 | 1.00 |
| **V1 vref4_ota** | tt | 4 | 2.444 | 0.793 | **-67.4** | **44.2 / 18.6** | -0.06 |
| **V1 vref4_ota** | ss | 5 | 2.432 | 0.807 | **-68.3** | **48.2 / 16.8** | 1.07 |
| today (base) | ff (-40 C, 1.32 V) | 4 | 2.457 | 0.700 | -63.3 | - | 0.70 |
| **V1 vref4_ota** | ff | 2 | 2.486 | 0.803 | **-67.9** | 39.3 / 19.8 | 0.26 |
| V1 without the OTA change (vref4) | tt / ss | 4 / 5 | 2.456 / 2.483 | 0.797 / 0.829 | -66.2 / -65.2 | (code 7/8: 50.0 / 18.8, 49.3 / 17.1) | - |
| V1 + ratio 16 -> 8 (vref4_ota_r8) | tt | 4 | 2.460 | 0.836 | -68.4 | not run | not run |
| V1 + MP1-3 16/2 (vref4_ota_lp) | tt | 4 | 2.435 | 0.789 | -67.9 | not run | not run |
| V2 filt (filter + bypass + split tune) | tt | 7 | 2.250 | 0.650 | -80.3 (vbpf -83.1, tune -83.6) | 58.9* / 62.5 | **2.62 (fails 1.5)** |
| V2 filt | ss | 8 | 2.225 | 0.663 | -82.1 (vbpf -85.8, tune -84.5) | **FAILED** / 48.5 | - |
| V2 filt_big (capacitor 1600/0.5 um = 800 um^2 of gate, R 0.3/200 um) | tt | 7 | 1.958 | 0.557 | -82.5 (vbpf -91.7, tune -83.0) | **FAILED** / 52.7 | - |

\* The tt ramp "58.9 periods" is not a pass. The frequency at 50 ns was still 1.50 GHz against
2.25 GHz in steady state, because vbpf had not reached its target when the bypass opened.
The criterion measures against the end of the record.

**V1 "vref4_ota"** (reference currents x4 at the same DAC output, plus the replica-OTA loads).
It uses only kit devices. Every change is a CORE key, or a multiplier m that `cells.py` must
expose: MR1/MR2, MND and MNC2 have no m key today.

- vref:
  - RREF `rref_l` 16 -> 4 um;
  - MR1, MR2 m = 4 (same 4/1 finger; `wr1`/`wr2` cannot be used: a 16 um single finger
    shifted the kit Vth and the DAC ratio by -20 %);
  - MP1-MP3 `wpr` 4 -> 8 um;
  - MND m = 3 (4/1 finger). Its current rises only 3.2x, because MR1's Vgs falls;
  - RC `rc_l` 35 -> 8.75 um;
  - MNC1 m 4 -> 16 (`ncm` 4 -> 16) and MNC2 m 1 -> 4. MNC2 has no m key today; `wnc`
    cannot be used, for the same Vth-vs-W reason.
- vtoi: tail MTL `wtail` 8 -> 4 um (same tail current, since `wpr` doubled).
- repbias: MLA, MLB `wrld` 2 -> 4 um, `lrld` 0.5 -> 2 um.
- Centring code 7 -> 4 at tt, 8 -> 5 at ss, 4 -> 2 at ff: the trim DAC then sits lower in its
  range, only 2 codes from the bottom at ff. Lowering `nbase` (7 -> about 4) should
  re-centre it. That was not simulated, and the band and overlap rows must be re-run
  (`make sim`).
- Cost:
  - current: +72 uA at tt (0.793 mA; limit 1.5 mA);
  - area: gate area about +50 um^2, i.e. about +100 um^2 with the x2 routing factor of the
    CORE_AREA estimate (2503 -> about 2600 um^2; limit 3000).
- Start-up improves (ramp 78 -> 44 periods at tt).
- L_bias gains **5.5 dB at tt, 6.7 dB at ss, 4.6 dB at ff**. The total at 1 MHz, power sum with the
  unchanged ring terms (white -89.0, device flicker -77.4 at tt), is about **-67.0 dBc/Hz at
  tt** (today -61.8). That is still 18 dB from -85.
- Going further by sizing gives little: ratio 8 buys +1.0 dB for +43 uA, and a 4x PMOS mirror
  area +0.5 dB. The floor is now the replica MREF plus the vref mirror (both about -70 to
  -72 dBc/Hz).

**V2 "filt"** (not recommended in this form). The ring gates vbpf are fed from vbp through:

- a triode PMOS resistor (0.3/120 um, gate at VSS, about 10.8 MOhm from the simulator's gds);
- a PMOS start-up bypass (2/0.13 um, gate `en`);
- a PMOS capacitor to VDD (600/0.5 um, 60 fingers, 300 um^2 of gate, about 2.5 pF).

The V-to-I has its own diode MREFT (4/1 um) and a 16x ring source MSRCT (64/1 um). Findings:

- **Noise.** The chain's noise is removed: vref, replica and DAC fall below -99 dBc/Hz at
  vbpf. What is left is the MOS resistor's own thermal noise (-83, and -92 with filt_big) and
  the unfiltered tune path (-83.6).
- **DC offset.** Gate leakage through the resistor offsets vbpf by **+6.9 mV (tt), +10.5 mV
  (ss), +22 mV (filt_big)**. That is about -8 % to -20 % in f0. After the bypass opens, the
  offset builds up with tau = R C, about 30 us.
- **Start-up.** Fails.
  - Ramp: the capacitor to VDD follows the supply ramp, and only the reference current
    (about 37 uA) slews it back down, over about 60 ns.
  - Slew assist: a 1/0.5 um NMOS sink for the first 12 ns ("filt_sk") over-shot. vbpf was left
    far off target (f = 5.7-6.0 GHz at 50 ns).
- **Pushing.** 2.6 GHz/V at tt. The simple tune diode has no Vds replica.

### B4. Recommendation and what was not verified

- **Adopt V1 (vref4_ota) now.** The exact changes are listed above. It gives 5.5-6.7 dB on
  L_bias (tt/ss/ff) for +72 uA (tt). Start-up and pushing stay within limits at tt, ss and ff.
  It does **not** close the gap: about -67 dBc/Hz total vs -85.
- **The -95 dBc/Hz bias target is not reachable within CORE_IDD by sizing.** The white noise
  of a single 37 uA replica already exceeds it by 18 dB. It needs a filter after the replica,
  and the filter as simulated fails on several counts:
  - the leakage offset (10-20 mV, i.e. 8-20 % of f0);
  - the capacitor area (1000 um^2 class for -95);
  - start-up (ramp FAILED);
  - pushing (2.6 GHz/V);
  - the tune path, which stays at about -83 dBc/Hz unless the Vtune share of the ring current
    or the V-to-I noise drops by about 12 dB.
- A workable filter needs:
  - a low-leakage capacitor (thick oxide or MIM, at 2-3x the area);
  - a resistor without gate leakage (rhigh, at 10 MOhm it is too large; or a thick-oxide
    MOS);
  - an active pre-charge to the replica voltage during start-up (a unity-gain buffer that is
    switched off afterwards).
  None of this was simulated.
- **Even with an ideal bias, the ring devices' own flicker (-77.4 dBc/Hz at tt) fails -85.**
  Longer L on the ring inverters and sources remains necessary (section "Not done").
- **Not verified:**
  - V1 at the sf/fs corners and at other temperatures or supplies;
  - V1's band coverage, overlap and fine range (`make sim` with the change);
  - Monte Carlo of the new m-scaled mirrors;
  - the layout area (estimate only);
  - V1 with device noise in a transient (only the quasi-static L_bias);
  - the oscillating-state density for MREF/OTA sources (only the current transfer was
    measured);
  - the filter's start-up timer and its layout;
  - the 1-3 MHz point of B1 is one Welch bin (about +-1 dB statistical);
  - ff for the filter variants.
