# ADRO ringvco: multiphase ring-VCO test tile on IHP SG13G2

A 4-stage differential current-starved ring oscillator with 8 equally spaced phases for a
2400-2480 MHz BLE synthesizer (1.2 V `sg13_lv_nmos`/`sg13_lv_pmos`), with its periphery
(divide-by-4, 50-ohm buffer, analog test mux, serial trim register, IO pads) to follow.
The customer's brief is the contract; the specification table `spec/spec.csv` states it.

## Two commands

```sh
make         # = make check: every gate at LEVEL=check, the table check -> reports/spec_check.md
make test    # the CI check (.ci/run installs what is missing, then calls exactly this)
```

`make help` lists every target. Needs on PATH: ngspice, xschem, magic, klayout, netgen,
yosys, iverilog/vvp, openroad; `PDK_ROOT` pointing at a directory holding `ihp-sg13g2`;
`FLOW_HOME` at OpenROAD-flow-scripts' `flow/`. The Makefile sets `PDK=ihp-sg13g2` itself (these
machines default to sky130A); `make setup-check` stops naming whatever is missing. Python: any
`python3` >= 3.11; the packages are pinned in `requirements.txt` and installed into `.venv` by
`make` (klayout and docopt included, so the kit's KLayout decks run with the venv's Python;
`PYTHON_EXE` is only a fallback). `.ci/run` installs the Debian packages of any missing command
that Debian serves (after `apt-get update`); Magic and OpenROAD have none and are named when
missing. Every parallel runner takes its worker count from `JOBS` (the Makefile exports
`nproc` unless you set it): ngspice processes, cells checked at once, the tests' planted bugs and
their controls, the register's place and route. The kit DRC deck runs with `--mp=1` everywhere:
its `--mp N` runs each rule table as a separate KLayout run that reads the layout again
(`ringvco/verify.py` `DRC_MP`, with the run that measured it).

## Gates, levels and the unmet list

Every measured figure comes from a **gate**: a make target that runs a bench and writes
`build/results/<file>.csv` (rows `id,corner,source,form,value`; `ringvco/results.py`). The gates
are listed once, in `ringvco/check.py` (`GATES`); `make gates` runs them all, then the layout and
register verification (`drc lvs guard-check reg-drc reg-lvs reg-gl-routed`: kit DRC full deck without density,
LVS with sizes, finger counts and the port order held against the symbol and the layout, guard
rings, for every laid-out cell; the register's bench on its routed netlist). The kit's LVS deck
sets no W or L tolerance for the MOS devices: one 5 nm grid step fails (`docs/layout.md`, "LVS
tolerance"). Planted faults are deliberate test bugs in copies made by `tests/faults`, each with
its control (the same copy, unedited), never a switch in the product (`tests/test_no_fault_switch.py`). Both levels run the gates at tt/ss/ff (`ringvco.check.LEVEL_CORNERS`). `LEVEL` picks the forms,
by count only:

| gate | `make check` (LEVEL=check) | `make test` (LEVEL=ci) |
|---|---|---|
| `sim` (core, schematic) | form `short`: 16 codes x 3 Vtune, 5 ps | form `ci`: locating runs (16 codes, 15 ns, 20 ps), then the 5 codes around 2440 MHz, 10 ps |
| `pex` (core, extracted) | `short` | `ci` |
| `pn-short` (CORE_PN) | `short` | `ci` (sensitivity runs at 10 ps) |
| `mc-sim` (CORE_PHASE_RMS) | `runs500` | `runs30` (seeds 1-30) |
| `mux-sim`, `mux-pex-sim` | `short` (with Ron/settling runs) | `ci` (10 ps, no Ron/settling: no row reads them) |
| `area`, `reg-func`, `buf-*`, `div-*` | one form | the same |
| `ring-sim`, `ring-pex` (RING_*: the rev-3 ring alone, schematic / extracted) | `short`: vbp sweep (10 ns, up to VDD - 0.2 V), 2.44 GHz point, 3 starts, 10 ps | the same |
| `ring-mc` (RING_PHASE_RMS, RING_START on the extracted rev-3 ring) | `runs30`: seeds 1-30 x (ramp, even, common-mode start) | the same |
| `ring-pn` (RING_PN: the extracted rev-3 ring's own phase noise, ideal noiseless vbp) | `short`: `.noise` of each of 7 finger classes, 16 sensitivity runs (15 ns), one 105 ns record with 128 white sources (trrandom: `setseed` fixes its draws, not trnoise's), 10 ps | the same |
| `core3-sim` (source `rev3`: the revision-3 core, extracted ring3 driven by its bias `bias3` at schematic level: CORE_BAND, OVERLAP, FINE, KVCO_RATIO, IDD) | `short`: 16 codes at Vtune 0.3 and 0.9 V, the 7 points 0.3-0.9 V on every code whose band touches 2400-2480 MHz, the centring point; 10 ns at 10 ps each, a run that has not settled within 0.5 % fails its rows | the same |
| `core3-start` (CORE_PUSH, CORE_START_RAMP, CORE_START_EVEN, source `rev3`) | `short`: the start path (start3 on div4) from a 1 ns supply ramp and from power-down with every phase at 0 V, 180 ns at 10 ps; counted after the hand-over and after the leakage offset (against core3-sim's centring f), the worse stands; static pushing from DC points at VDD -+50 mV; a 50 mV step reported | the same |
| `core3-pn` (CORE_PN, source `rev3`) | `short`: RING_PN's floor (+) `.noise` of every bias device at the centring point (rail current with the four tails as load, less the tails' own), df/dI from two runs; a hand model beside it | the same |

`tests/test_bench_forms.py` holds the core's and the mux's CI forms against their 5 ps forms at tt
(frequency, current, node voltages within 1 %), `tests/test_pnbench.py` the phase-noise one (df/dvbp
within 2 %). The extracted core's `ci` form uses the same window and step as the schematic one;
its step effect was not measured on the extracted netlist itself. Measured once at all three
corners (2026-12-17, schematic): the same band counts, fine range within 0.5 %, IDD within 0.2 %.

Each gate is a file target: when it passes it leaves a stamp `build/results/.stamp/<gate>.<LEVEL>`,
and it is remade only when an input is newer: any `ringvco/*.py`, a deck under `sim/`,
`spec/corners.csv` or `spec/spec.csv`, the netlist (itself remade only for `ringvco/cells.py` and
what it imports), the layout (layout gates), `rtl/` and `digital/trimreg/` (register gates), or
the results of a gate it reads. So `make mc-sim` after `make sim` runs the Monte Carlo alone, and
a result of one level is not taken for the other. `make check` and `make test` remove
`build/results` first: every gate runs once. `tests/test_make_deps.py` holds the graph.

**The unmet list, `spec/unmet.csv`**, is the one list of what is not done. `make unmet` prints
it with a count by kind; it holds three kinds of row, each with why and what closes it:

- **not met**: a figure a gate measures that misses its limit, one row per (id, corner,
  source, form) with the measured value, the limit and the brief's figure (both must equal
  the table's);
- **not measured** (value `not measured`): a (row, corner, source) the table names that no
  gate measures at any level, form `-` (today the skew corners sf and fs of every `all` row:
  both levels run tt/ss/ff, `ringvco.check.LEVEL_CORNERS`; and the extracted core's phase
  noise), or a form the row's conditions name that no gate runs (`ringvco.check.NAMED_FORMS`:
  the 7-point KVCO form, the phase-noise full form);
- **not built** (source `sow`, value `not built`): an item of the statement of work that is
  not there. Every item, built or not, is listed once in `ringvco/brief.py` (`ITEMS`) with the
  evidence that it is built (a file, a gate of the Makefile, a test); an item whose evidence is
  missing must be listed, a built one must not.

How the checker reads it:

- `PASS`: within the limit and not listed;
- `UNMET (listed)`: out of the limit (or failed by name) and listed: does not fail the run;
- `FAIL`: out of the limit and not listed (the checker prints the line to add, with why and
  what closes it to be written);
- `FAIL ... listed ... but passes: delete its row`: a listed row that now meets its limit;
- a key the table names that is neither measured nor listed, a not-measured row for a key a
  gate does measure, an item not built and not listed, a built item still listed: each a
  `FAIL TABLE` line;
- a missing, unparsable or non-finite result, a duplicated result and an error in the list
  itself always fail; so does every limit of the table that differs from its origin
  (`ringvco/brief.py`: the brief's figure or the derived limit recorded once).

`make unmet` prints the list (and fails when it is missing or not a valid list); `make test`
prints it at its start and its end. Deleting a row of any kind fails `make test` (a CI-level
figure turns into a plain FAIL, a check-level one no longer matches the committed
`reports/spec_check.md`, a not-measured key or an item not built is a table error), and so does
a listed row that passes or a listed item that is built. `make release` builds `build/release/`
and refuses, naming the rows, while the list holds one.

The committed report `reports/spec_check.md` is the last `make check` (LEVEL=check). Its rows
are held to the keys the gates of the commit measure at that level, and the keys whose form CI
runs too (area, buffer, divider, register, the ring and its Monte Carlo) to this CI run's
verdicts and values (within 1 %) (`tests/test_checker.py`): a report not regenerated after a
row, gate or result changes fails CI.

## Where things are

| path | what |
|---|---|
| `spec/spec.csv` | the specification table: brief figure, limit, revision/reason, corners, sources, model prediction per corner |
| `spec/corners.csv` | the corner set (defined once, with reasons) |
| `ringvco/` | the one Python package: `env` (set-up check), `ngspice` (runner), `devices` (kit-model extraction per corner), `design` (every device size, once), `cells` (writes the xschem schematics and symbols from `design`), `xschem` (schematic writer and netlister), `model` (hand analysis), `benches` (core benches), `measure` (waveform measurements), `brief` (brief targets, and every item of the statement of work with its evidence, `ITEMS`), `spec` (table writer), `check` (spec checker), `report`, `plots`, `mc` (Monte Carlo), `mcgroups` (Monte Carlo by device group, study), `rev3` (sizing variants under a bench wire load, study) |
| `xschem/` | core schematics and symbols: `stage`, `ring`, `vref`, `trimdac`, `vtoi`, `repbias`, `vco_core`; the revision-3 `stage3`, `ring3` |
| `ringvco/r3layout.py`, `layout/ring3/`, `ringvco/ringbench.py`, `sim/ring/`, `ringvco/model3.py`, `tests/test_ring3.py`, `tests/test_model3.py` | core revision 3, step 1 (issue 14): the ring with a tail per stage. Sizes `design.CORE3`; Magic layout of `stage3` and the 2 x 2 `ring3` with the `.mag` views committed (`make ring-views`); the committed ngspice deck `sim/ring/tb_ring3.sp` with a `run.inc` per run (`sim/ring/run_example.inc` runs it by hand); benches `make ring-sim ring-pex ring-mc`; hand analysis `python -m ringvco.model3`; `docs/core_design.md` "Revision 3: ring" |
| `ringvco/core3start.py`, `sim/core3/tb_start3.sp`, `tests/test_core3start.py` | core revision 3, step 2c (issue 36): the start path in `filt3` and the sequencer `start3` (kit standard cells by reference, sizes in `design.BIAS3` / `design.START3`), the gate `core3-start`; docs/core_design.md "Revision 3: start path and pushing" |
| `ringvco/core3bench.py`, `sim/core3/tb_core3.sp`, `ringvco/core3pn.py`, `ringvco/area3.py`, `ringvco/drift3.py`, `ringvco/core3tn.py`, `ringvco/jitter.py`, `tests/test_core3.py` | core revision 3, step 2b (issue 35): the bias `bias3` (xschem `trim3`, `filt3`, `tune3`, with revision 2's `vref`; sizes `design.BIAS3`) measured with the extracted ring3: `make core3-sim core3-pn` (source `rev3`); the whole-core area estimate (`python -m ringvco.area3`), the leakage offset and its drift (`python -m ringvco.drift3`, a study), one whole-core transient-noise run (`python -m ringvco.core3tn`, a study); the white-FM measure of RING_PN and CORE_PN's floor from differential crossings (`ringvco/jitter.py`); docs/core_design.md "Revision 3: bias and tuning path" |
| `ringvco/ringpn.py`, `sim/ring/tb_ring3_pn.sp`, `tests/test_ringpn.py`; `ringvco/budget3.py`, `sim/bias3/`, `tests/test_budget3.py` | core revision 3, step 2a (issue 24): the extracted ring's own phase-noise floor, `make ring-pn` (RING_PN; `--split C` runs the white noise one device group at a time, a study); the bias noise budget (`python -m ringvco.budget3 sim|model`): three bias candidates (study subcircuits with kit devices, not signed-off blocks), the hand model against a quasi-static simulation with the extracted ring; `docs/phase_noise.md` "Revision 3: the ring's own floor" and "Revision 3: noise budget" |
| `ringvco/prelayout.py` | study: the kit's `pre_layout` switch on extracted devices (model capacitances per class, Magic on one device, the hand count of the gate-to-contact fringe, the second extractor, the ring under three settings); `docs/pex.md` "Extracted devices and the kit's pre_layout switch" |
| `docs/core_design.md` | core topology, sizes, results, hand analysis vs simulation, plots |
| `rtl/`, `digital/trimreg/`, `docs/trim_register.md` | serial trim register: Verilog and self-checking bench; OpenROAD-flow-scripts macro set-up (config.mk, SDC, power grid); bit map, protocol, results and run times (`ringvco/trimreg` runs the steps) |
| `ringvco/glspice.py`, `ringvco/mixbench.py`, `tests/test_mixbench.py` | mixed bench: the register's gate-level netlist as kit stdcell SPICE subcircuits driving the core trim and the mux select (`make mix-sim`, `make mix-short`) |
| `ringvco/amux.py`, `ringvco/muxbench.py`, `ringvco/amuxlayout.py`, `docs/amux.md` | analog test mux (Vtune, trim DAC output vbp, ring rail vr to the analog pad; decoded from `mux_sel`): schematic from `design.MUX`, bench with the real core and the kit pad netlist, `make mux-sim`, `tests/test_amux.py` |
| `ringvco/div4.py`, `ringvco/divbench.py`, `ringvco/divstudy.py`, `docs/div4.md` | divide-by-4: schematic from `design.DIV`, ring-like bench, `make div-sim`, `tests/test_div4.py`; front-end study with the layout's wiring on the bench (`python -m ringvco.divstudy ...`, `tests/test_divstudy.py`) |
| `ringvco/buf50.py`, `ringvco/bufbench.py`, `docs/buf50.md` | 50-ohm output buffer (source-terminated CMOS driver): schematic from `design.BUF`, bench with the kit pad netlist, `make buf-sim`, `tests/test_buf50.py` |
| `spec/unmet.csv` | the one list of what is not done: figures not met, keys no gate measures, items of the statement of work not built (read by the checker; `make unmet`) |
| `reports/spec_check.md` | the report of the last `make check` (LEVEL=check): every (id, corner, source, form) and the unmet list; the only committed check report |
| `ringvco/check.py`, `ringvco/results.py` | the gates (what measures what, at which level and form), the checker and the unmet list; the results file format |
| `ringvco/release.py`, `ringvco/timed.py` | `make release` (refused while the unmet list holds a row) and the committed-tree check; the per-part timer of `make test` |
| `ringvco/layout.py`, `ringvco/verify.py`, `layout/` | Magic layout generators (sizes from `design`, devices from the kit's Magic generators; helper procs and KLayout scripts in `layout/`), kit KLayout DRC/LVS runners, guard-ring check; `make layout drc lvs guard-check`; see `docs/layout.md` |
| `ringvco/playout.py`, `ringvco/amuxlayout.py` | layouts of `buf50`, `div4` (with `tspc_div2`) and `amux`, same flow; `tests/test_layout_periphery.py`, `tests/test_layout_amux.py`; see `docs/layout.md` ("Periphery") |
| `ringvco/pex.py`, `docs/pex.md` | Magic RC extraction (flattened) of `vco_core`, `buf50`, `div4`, `amux` and `ring3`, post-processing (duplicate C, floating dummies, ports; every MOS at `pre_layout=0` with the gate-to-contact fringe Magic does not extract added per finger), the same benches on the extracted netlist with source `pex`: `make pex`, `make pex-check`, `make buf-pex`, `make div-pex`, `make mux-pex` (each fails on its own failing rows; `make check` runs their `-sim` halves and reports every block); `tests/test_pex.py` |
| `tests/` | pytest: model vs ngspice, checker planted faults, set-up check, layout DRC/LVS with planted faults; `tests/faults` (the planted-fault makers: deliberate test bugs in copies of netlists, Verilog and GDS, each with its unedited control), `tests/cases` (inputs we write), `tests/fixtures` (inputs from elsewhere) |
| `xschem/`, `sim/`, `verification/`, `rtl/`, `views/`, `docs/` | schematics and benches, ngspice control scripts, PEX scripts, Verilog, hand-over views, datasheet and reports (filled by later work) |

## Serial trim register

`make rtl-sim`, `make synth`, `make gl-sim` (Icarus + Yosys onto the kit's sg13g2_stdcell,
by reference; under a second), `make reg-func` / `make reg-check` (writes and checks
`REG_FUNC` from `build/results/treg.csv`). The routed macro needs OpenROAD and
OpenROAD-flow-scripts (`FLOW_HOME` = its `flow/` directory): `make reg-pnr` (~1 min),
`make reg-drc` (~25 s), `make reg-lvs` (~5 s); `make test` builds the macro and its tests
run DRC/LVS on it with planted faults. Details and the measured times: `docs/trim_register.md`.

Mixed bench (`make mix-sim`, `ringvco/mixbench.py`): the register's gate-level netlist as kit
sg13g2_stdcell SPICE cells (by reference, `ringvco/glspice.py`) drives `vco_core`'s b0..b3 and the
analog mux select at transistor level. From reset (code 7) it shifts in code 3, then code 12. At
tt/ss/ff the ring lands within +0.21..+0.68 % of the tuning-curve bench (Vtune 0.6 V), and within
0.05 % once that bench's Vtune step has settled. The frequency stays within 0.05 % while a frame
is shifted. `make mix-sim` took 20 min on 3 cores: 3 corners plus a control run with ideal sources in place of the register, which agrees within 0.001 %. `make mix-short` and `tests/test_mixbench.py` run the CI
form: tt, code 8, and a planted crossing of trim[0]/trim[3] that must fail; 81-105 s on 2 cores on a shared machine.
Section "Mixed bench" of `docs/trim_register.md`.

## Flow (data flows one way)

brief (`ringvco/brief.py`) -> model (`make model`, device parameters extracted from the kit
by ngspice at every corner; compared with simulation in tests/test_model_vs_ngspice.py, never
held against the table) -> table (`make spec`) -> sizes (`ringvco/design.py`) -> xschem
schematics and netlist (`make netlist`) -> gates (benches, layout, extraction) ->
measurements (`build/results/*.csv`, source = schematic | mc | layout | pex | rev3, with the form) ->
checker (`make check`, with `spec/unmet.csv`) -> `reports/spec_check.md` (one report, from that
run's results only). Pictures come from `make pictures` only: no other target writes into the
committed tree (`make test` checks it with `git status`).

## Specification table status

FROZEN at milestone 1 (2026-12-16). Six rows were added on 2026-12-17 for the revision-3 ring
(RING_FMAX, RING_FMIN, RING_IDD, RING_PHASE_NOM, RING_PHASE_RMS, RING_START, issue 14) and one
on 2026-12-18 (RING_PN, max -88 dBc/Hz: the ring's own floor, leaving the bias its share under
CORE_PN's -85; issue 24), each with its limit set once and its reason (`ringvco/brief.py`
DERIVED/ADDED); no existing row moved. With the core benches running, every limit was compared
with the hand analysis and the schematic results (`reports/model_vs_schematic.md`) and
confirmed unchanged; the reason for each row is in its `reason` column. The limits do not
move again. The brief's figure is always printed beside the limit. One derived row was added
(CORE_PHASE_NOM, the deterministic part of the phase-spacing budget); no row was dropped.

## Corner set

Defined once in `spec/corners.csv` (devices, resistor/capacitor corner, temperature, supply
and the reason for each): tt, ss/125 C/1.08 V and ff/-40 C/1.32 V in CI, sf and fs in the
full runs.

## Tool versions checked

| tool | brief names | checked with |
|---|---|---|
| xschem | 3.4 | 3.4.7 |
| ngspice | 45 | 45 |
| Magic | 8.3 | 8.3.629 |
| KLayout | 0.30 | 0.30.8 |
| netgen | - | 1.5.321 |
| Yosys | - | 0.69 |
| Icarus Verilog | - | 13.0 |
| OpenROAD-flow-scripts | - | as installed in `$FLOW_HOME` (ihp-sg13g2 platform; kit cell views used instead of the platform's copies) |
| IHP SG13G2 kit | - | ihp-sg13g2 0.3.0 as installed in `$PDK_ROOT` |
| Python | 3.11 | 3.11.7; numpy 2.2.6, scipy 1.15.3, pandas 2.2.3, matplotlib 3.10.3, pytest 8.3.5 |

Every package the brief names was available; none was substituted.

## Status of the table (`make check` -> `reports/spec_check.md`: the check-level run at 187ddaf / 05a0389 with RING_PN's and the revision-3 core's lines from this issue's gates, 2026-12-18: 134 passed, 0 failed, 28 unmet listed)

**Revision-3 core (issue 35, source `rev3`: the extracted ring3 driven by its bias bias3 at
schematic level; `make core3-sim core3-pn`, tt / ss / ff, 2026-12-18):** CORE_BAND 2 / 2 / 2 codes,
CORE_OVERLAP 67.6 / 65.3 / 68.6 %, CORE_FINE 299 / 116 / 375 MHz, CORE_KVCO_RATIO (7 points)
1.27 / 1.48 / 1.29, CORE_IDD 1.30 / 1.25 / 1.34 mA, CORE_PN -85.73 / -86.64 / -85.14 dBc/Hz: every
row PASS (CORE_PN at ff by 0.14 dB). Whole-core area by the footprint method 2921 um^2 (79 under
CORE_AREA; the MIM stacked over the core, the period counter in the register macro:
docs/core_design.md "Revision 3: bias and tuning path"). These lines were added to the committed
check-level report from this issue's runs (one form at both levels), with RING_PN's, whose white
part now comes from the differential crossings (-87.91 / -87.03 / -87.93, still listed).

The committed report is one `make check` (LEVEL=check, every gate at tt/ss/ff, core Monte Carlo
seeds 1-500) of 2026-12-18 00:09-02:04 UTC at 187ddaf; after it, the two gates whose form
changed after it (at 20441c8 and 05a0389: the ring3 Monte Carlo's start runs 5 -> 6 ns, RING_PN's
noise sources and the extracted capacitors in a canonical order) were re-run in the same build
with the ring3 extraction, as were the extracted buffer and divider benches (their
netlists changed order), before the table check. RING_PN's three lines were then replaced by the
seeded gate's (its white sources trrandom instead of trnoise, whose draws ngspice 45 does not fix;
the gate's form is the same at both levels; run in a CI-level build after 1045cb4, the report's
header says so). Extracted netlists run
their devices at `pre_layout=0` with the gate-to-contact fringe (docs/pex.md). `make unmet`
prints what is still open: 168 rows, of which 42 figures not met (at either level), 110 keys no gate measures (the skew corners sf and fs of every `all` row, the extracted core's phase noise, the 7-point KVCO form and the phase-noise full form) and 16 items of the statement of work not built (the core on the revision-3 ring, the tile with its pads, its DRC/LVS/extraction, symbol, LEF, Verilog-A model, datasheet, measurement plan, and phase 2). RING rows, extracted ring3 (RC) at tt / ss / ff:
RING_FMAX 4.91 / 3.15 / 7.26 GHz (min 2.604), RING_FMIN 1.12 / 0.99 / 1.92 GHz (max 2.30),
RING_IDD 0.95 / 0.98 / 0.92 mA (max 1.3), RING_PHASE_NOM 0.35 / 0.25 / 0.31 deg (max 0.75),
RING_START <= 3.1 periods (max 100), RING_PHASE_RMS over 30 seeds 1.11 / 0.99 / 1.18 deg (max 1.3), every
seed started from a supply ramp, the even mode and a common-mode oscillation: PASS (schematic
too, docs/core_design.md). RING_PN (the ring's own phase noise, ideal vbp; white part from the differential crossings since issue 35) -87.91 / -87.03 / -87.93 dBc/Hz
(max -88): **not met**, listed (docs/phase_noise.md "Revision 3: the ring's own floor").

| row | status | where |
|---|---|---|
| CORE_BAND, OVERLAP, FINE, KVCO_RATIO, IDD, PUSH, START_RAMP, START_EVEN, PHASE_NOM | PASS at tt/ss/ff (schematic); static pushing 0.30/0.52/0.22 GHz/V (1.5; the 1.44 quoted before 2026-12-16 was the bias loop's transient after a 15 ns step, docs/core_design.md "Pushing"). **FAIL after extraction** (9 rows in `spec/unmet.csv` at each level; `make pex-check`, reports/spec_check.md): band at tt and ss (at `pre_layout=0` the top code spans 2.27-2.42 GHz at tt and 1.88-1.92 GHz at ss over Vtune 0.3-0.9 V, 2 codes at ff; at `pre_layout=1`, before 2026-12-18: top code 2.13 / 1.74 GHz at Vtune 0.6 V), fine range at ss; IDD, pushing and nominal phase error at tt and ss fail by name because no code holds 2440 MHz there (until 2026-12-16 they were measured at the top code and passed, e.g. IDD 1.26 mA at 2.1 GHz; the 23/4 count quoted that way). The layout puts 23.8 fF of effective wiring on each phase node (29.1 with the bus below the stages: 22 passed, 5 failed, top code 1.95 / 1.59 / 2.24 GHz); 15.4-15.8 fF of it is inside the frozen stage cell. Phase error after extraction 0.23 deg rms | docs/core_design.md, docs/pex.md |
| CORE_PHASE_RMS | **FAIL at tt and ff over 500 seeds** (`make check` at 76f0108): tt 1.548 deg, ss 1.352 deg, ff 1.768 deg (limit 1.5). The 30-seed CI run passes tt and ss (1.43 / 1.24 deg) and fails ff (1.65 deg); all three failures stand in spec/unmet.csv. By device group (`python -m ringvco.mcgroups`, 24 seeds each): the feed-forward inverters carry about 80 % of the variance at tt and ss (their PMOS alone about half), the main inverters 17-18 %, the latch 3-4 %, the bias nothing | docs/core_design.md |
| CORE_PN | **FAIL**: -63.4 / -63.4 / -64.1 dBc/Hz at tt/ss/ff (limit -85), bias-chain noise on vbp (21-22 dB over); ring alone -84.2 to -84.7. Each figure is one transient-noise draw that `setseed` does not fix (trnoise in ngspice 45): a re-run moves it within its spread | docs/phase_noise.md |
| CORE_AREA | **FAIL**: 7109 um2 (KLayout box of the GDS; Magic's box of the extracted cell 7099) with the phase bus over the stages (limit 3000; 7838 with the shielded bus below them, 7101 before the shields) | docs/layout.md |
| REG_FUNC | PASS (RTL and gate level). Mixed bench (no table row): the register at transistor level (kit cells) sets the core's band. Codes 7/3/12 land within +0.21..+0.68 % of the tuning curves at tt/ss/ff, and there is no frequency glitch while a frame is shifted | docs/trim_register.md |
| BUF_SWING, BUF_IDD | PASS at tt/ss/ff (schematic): 472/371/571 mVpp, 2.4/1.8/3.0 mA; PASS extracted layout (pex, `pre_layout=0`): 459/362/551 mVpp, 2.3/1.8/2.9 mA | docs/buf50.md |
| DIV_RATIO, DIV_FMAX, DIV_IDD | PASS at tt/ss/ff (schematic, driven by a ring-like trapezoid): fmax 4.0/3.0/5.0 GHz (min 2.98: ss thin), 0.10/0.09/0.12 mA; layout DRC/LVS clean. **FAIL after extraction** (`make div-pex`): at `pre_layout=0` it divides at ff at 2.0 GHz only and at tt and ss nowhere in 2.0-6.0 GHz (at `pre_layout=1`: nowhere at any corner). The compact relayout halved the wiring (bo 7.1 fF, g 7.7 fF, input 1.8 fF), but the first front-end stage's gain is about 1 at ss with it. A third front end (docs/div4.md) also fails after extraction; not adopted. A fourth step (`ringvco/divstudy.py`, hand analysis first, the compact layout's wiring on the schematic bench): a two-phase front end (p1 and n1 each into a PHASE_LOAD inverter, cross-coupled NMOS helper) passes every DIV row only at a quarter of that wiring (ss fmax 3.0 GHz, 0.267 mA at ff); with the full wiring it stops at ss 3.0 GHz and draws 367 uA at ff. The `tspc_div2` cell alone carries about 3x that quarter on its internal nodes, so it was not laid out; design and layout unchanged. | docs/div4.md |
| MUX_SEL, MUX_FSHIFT | PASS at tt/ss/ff (schematic, with the real core at its centring point, kit analog pad, 10 Gohm meter): 3/3 nodes within 0.003 %; worst shift 0.018/0.127/0.004 MHz (limit 1); needs a high-Z meter on vbp (10 Mohm: ~3 MHz by hand); layout DRC/LVS clean; PASS extracted layout (pex, `make mux-pex`, `pre_layout=0`): 3/3 nodes, worst shift 0.015/0.140/0.005 MHz | docs/amux.md, docs/layout.md |

## Known limitations (plainly)

- Core revision 3, step 2b (issue 35): the bias (bias3) is built and, with the extracted ring3,
  meets CORE_BAND, OVERLAP, FINE, KVCO_RATIO, IDD and PN at tt/ss/ff (source `rev3`), but it is
  not yet one core cell with the ring (issue 39), has no start path (its switch is held open;
  issue 36) and was run without pushing, Monte Carlo or the skew corners. CORE_PN passes at ff by
  0.14 dB, less than the ring floor's +-1.1 dB fit uncertainty. The area estimate (2921 um^2)
  assumes the MIM stacked over the whole core and the period counter in the register macro; the
  start path's boost is not counted. The ring's own floor (RING_PN, differential crossings):
  -87.91 / -87.03 / -87.93 dBc/Hz against -88, listed (docs/phase_noise.md). Extracted netlists
  run their devices at `pre_layout=0` with the gate-to-contact fringe added per finger
  (docs/pex.md).
- Core revision 3, step 1 (issue 14): the ring with a tail per stage is drawn, extracted and
  meets its RING rows at tt/ss/ff. **`vco_core` still uses the revision-2 ring and bias.**
  The switch needs the replica re-drawn at the tail's L and ratio, the vco_core layout
  re-routed around the 2 x 2 ring, and the phase-noise bench's bias model rewritten; it is left
  to step 2, which replaces the bias anyway. The ring's effective wiring is 9.6 fF per node
  against the 6 fF wiring target set for step 1 (a design target, not a row of the table; the rows pass with 9.6).

- Every figure that misses its limit, every key no gate measures and every item of the
  statement of work not built stands in `spec/unmet.csv` (the list `make test` prints): today
  CORE_PN, CORE_AREA, CORE_PHASE_RMS at tt (500 seeds) and ff (30 and 500 seeds), the extracted
  core's band, fine range and its rows at 2.44 GHz at tt and ss, every DIV row after
  extraction; the sf/fs corners of every `all` row, the extracted core's phase noise, the
  7-point KVCO and phase-noise full forms (not measured); the revision-3 core, the tile and its
  views, the measurement plan and phase 2 (not built). `make check` and `make test` pass while
  the list is exact; `make release` refuses while it holds a row. The statement of work's
  "transistor-level write-and-read pattern test" of memories has no object here: the tile holds
  no memory array (the trim register is a shift register with a latch; its transistor-level
  write is the mixed bench, `make mix-short`).
- **The core fails after parasitic extraction** (`make pex`, `docs/pex.md`). The ring's
  phase bus now runs on metal5 over the stages (two mirrored halves, a vss shield between
  every two tracks, 9.2 um drops; `RING_PLAN = "over"` in ringvco/layout.py, the previous bus
  below the stages with `ADRO_RING_PLAN=row`). That cut the effective (phase-weighted)
  wiring per phase node from 29.1 to 23.8 fF (42.8 before the shields), C-only spread 1.3 %;
  15.4-15.8 fF of it is inside the frozen stage cell, so no ring floorplan reaches the 15 fF
  asked for. The ring reaches 2.13 GHz at the top code (tt, Vtune 0.6 V; 1.95 before, 1.51
  unshielded); phase error 0.23 deg rms. The 2400-2480 MHz band is reached at ff only. The
  layout is DRC clean, LVS clean with sizes and fingers, and the guard ring is checked
  (`docs/layout.md`).
- Phase noise: `make pn-short` (ringvco.pnbench) measures the white part by transient noise
  and the slow part (device flicker, bias noise) quasi-statically; a direct 2 us run with the
  bias noise alone agreed within 0.6 dB. Device flicker is gate-referred (ringvco.pngate study,
  direct transient within 0.8 dB at tt; `--device-noise drain` gives the older, ~7 dB
  pessimistic method). The full form (`make pn`, hours) has not been run.
  CI runs its `ci` form (sensitivity runs at 10 ps); the row stands in the unmet list.
- The phase-noise fix needs a bias architecture change (no sizing closes 23 dB;
  docs/phase_noise.md, "Bias-noise remedies"). The area needs a denser floorplan and folded
  bias devices.
- What that means for the design (`docs/core_rev3_study.md`, second pass). The benches take
  a bench-only wire load (`--cwire FF`, `design.BENCH_WIRE`, default 0).
  - The pushing bench had read the replica loop's transient (15 ns steps). Settled, the
    pushing passes with margin, so it does not bind.
  - At 10 fF per node, L = 0.13 um sizings pass every bench row but fail the tt Monte Carlo
    phase row (1.59-1.67 deg).
  - L = 0.15 um sizings miss the ss band.
  - Levers found: the replica OTA loses gain with the sources in triode (an ideal OTA lifts
    the ss band top by 8 %); a denser ring floorplan (drawn: the bus over the stages, 23.8 fF effective per node, of which
    15.4-15.8 fF is the stage cell's own; revision 2's 2 x 2 ring was not drawn, docs/layout.md says why).
  - Core revision 3 took the 2 x 2 ring with a tail per stage (step 1, ring3, above) and its bias
    (step 2b, bias3, issue 35) and its start path (step 2c, start3, issue 36); the whole core as
    one cell (step 3) is not built (`SOW_CORE_REV3` in spec/unmet.csv).
- The hand model puts the trim bands about 0.5 GHz high and does not predict the pushing
  residual or the bias-limited start-up; `docs/core_design.md` says why.
- CI does not yet end within the statement of work's 60 minutes on two cores: see "CI time"
  below (SOW_CI_TIME on `spec/unmet.csv`).

## CI time

The statement of work asks CI to end within 60 minutes; a machine of this kind may have two
cores. `make test` runs set-up, model and table, every gate at LEVEL=ci, the table check, pytest
and the committed-tree check; `ringvco/timed.py` times each part and prints, per part and in
total, the wall time, the CPU time (user + system of every process under the part) and the
two-core wall time they imply, max(wall, CPU / 2) (an estimate; a run pinned to two cores
measures it), then the budget verdicts: at most **90 CPU-minutes** and at most **50 minutes on
two cores** (`timed.BUDGET_*`, which leaves 10 of the statement of work's 60 for a slower
machine). pytest's part lists its 15 tests with the most CPU time. This is a benchmark, printed:
no test times itself; SOW_CI_TIME on `spec/unmet.csv` holds the state.

Clean-clone runs (`HOME=$(mktemp -d) CI=true bash .ci/run`, bash's `time` around it):

| head | date (UTC) | cores, load | wall | CPU-min | two-core | result |
|---|---|---|---|---|---|---|
| fd3caba (the timer only) | 2026-12-18 20:58-21:31 | 8, nothing else running | 32:27 | 146.4 (gates 118.9, pytest 27.5) | 73.7 est. | 650 passed, 0 failed |
| 64854c5 (this issue, before a test's fix) | 2026-12-18 22:32-23:23 | 4 (`taskset -c 2-5`), two other runs on the other cores | 50:22 | 155.0 | 78.5 est. | 772 passed, 1 failed |
| 64854c5 (the same) | 2026-12-18 22:32 to 12-19 00:00 | **2** (`taskset -c 0,1`), the 4-core run and a 2-core gate run beside it for its first 50 min | **86:48** | 161.5 (gates 137.7, pytest 23.8) | **86:48 measured** | 772 passed, 1 failed |
| f3cf333 (this issue, final code) | 2026-12-19 00:01-00:39 | 8, nothing else running; the machine slower (below) | 37:55 | 173.9 (gates 149.0, pytest 24.9) | 88.1 est. | **774 passed, 0 failed** |
| 4be0191 (f3cf333 + text) | 2026-12-19 00:41-01:13 | 8, nothing else running | 31:32 | 147.2 (gates 126.1, pytest 21.1) | 74.4 est. | **774 passed, 0 failed** |

The machine's speed moved during these runs: one extracted-core deck took 4.15 s of CPU alone at
21:32 and 4.5-4.7 s alone right after the f3cf333 run, and in that run parts this issue did not
touch took 28-52 % more CPU than at fd3caba (`core3-start` 22:42 against 17:40, `mux-sim` 6:07
against 4:02), so its total says nothing about the cuts. In the 4be0191 run, half an hour later,
the parts it did not touch were 1-14 % slower than at fd3caba (`sim` 6:04 against 5:53,
`core3-start` 20:07 against 17:40) and pytest took 21.1 CPU-min against 27.5. The cuts are counted in runs removed
(below) and in the parts changed: `reg-drc` 1:38 to 0:37 CPU-min, and pytest 27.5 to 19.0
CPU-min measured one hour apart on the fd3caba build.

The one failure of both 64854c5 runs is `tests/test_checker.py::test_makefile_runs_the_benches_at_the_levels_corners`,
which read a gate's recipe from the line after the gate's name, where the stamp rule now stands;
fixed in 1d7fa08 (one regular expression). On two cores every part took 10-30 % more CPU time
than on 8 (core3-start 22:38 against 17:40 CPU-min; cause not found): the two-core figure is
the measured one.

Per part at fd3caba (CPU-min): the revision-2 core's gates `sim` 5.9, `pn-short` 11.3, `mc-sim`
12.5, `pex` 13.2 and the mux on that core (`mux-sim` 4.0, `mux-pex-sim` 4.5): 51.4; the
revision-3 ring (`ring-sim` 1.1, `ring-pex` 2.7, `ring-mc` 8.1, `ring-pn` 9.6): 21.4; the
revision-3 core (`core3-sim` 12.8, `core3-start` 17.7, `core3-pn` 0.5): 31.0; buffer and divider
7.0; layout, DRC, LVS, guard, area and the register 8.0; pytest 27.5.

What issue 37 did (no gate, planted case or check dropped or shortened; pytest collects every
one of the 617 test ids of c84de2d, and 124 more):
- **Nothing twice in make**: each gate is a file target with its stamp (above); no target is
  always remade, so `make mc-sim` after `make sim` runs the Monte Carlo alone.
- **Controls that are one circuit run once** (`tests/blocks.py` `one_run_per_circuit`: the same
  text after the header line): the two makers' LVS controls of each of six cells
  (`tests/test_lvs_damage.py`, 6 LVS runs fewer), the register's three LVS controls (2 fewer),
  the core fault's two controls (1 operating-point run fewer); the mixed bench's control is its
  deck, measured from the deck's run (one 48 CPU-s run fewer); the mux fault's control is the
  gate's netlist, measured from `make mux-sim`'s own runs of the same decks (`ngspice.reused`:
  the deck text must match, else a named failure; 4 runs, 80 CPU-s, fewer).
- **Side by side within JOBS**: every planted bug beside its control (`blocks.side_by_side`,
  `env.jobs()` at a time), the register's DRC pair and the three stage3 DRC cases included.
- **The kit DRC deck at `--mp=1`** (`verify.DRC_MP`): its `--mp N` runs each rule table as a
  separate KLayout run that reads the layout again; on the routed register macro 96 against 21
  CPU-s (three runs per CI: the gate, the planted fault and its control).
- pytest's CPU time fell from 27.5 to 19.0 CPU-min (6 cores, the fd3caba build re-tested,
  2026-12-18 21:42-21:51; 23.8 in the two-core run).

Why the budget is not met (three attempts, analysis): what remains is distinct simulation.
In the two-core run's build, the 1243 ngspice run folders (gates and pytest) hashed by their
deck and `run.inc` (the run folder's own path taken out) hold no gate run that another run
repeats, except where a test repeats one on purpose (seed 7 of the Monte Carlo and one noise-map
deck twice: reproducibility) and four `.noise`/`.op` runs of under a second. The largest gate
runs at fd3caba (`build/sim/*/walltime`, 579 gate runs, 114 CPU-min) are the six start-up runs of
`core3-start` (180 ns with the start path's standard cells, 170 s each), the 174 `core3-sim` runs
(4.5 s each), the 90 Monte Carlo runs of the revision-2 core (8.4 s each) and the 270 of the ring
(1.8 s each). Attempts to make the same work cheaper: (1) the reuse above; (2) ngspice options:
the KLU solver took 7.5 % off a `core3-start` deck and 10 % off a `core3-sim` deck but moves
the waveforms within the simulator's tolerances (up to 76 uV on the differential phase voltage
of a 10 ns `core3-sim` record), and the kit's `.spiceinit` says it "still do not work
correctly for every simulation", so it is not used; saving only the vectors a deck writes made
the extracted revision-2 tuning deck no faster (25.7 s with it, 24.3 s without: the device
models take the time, not the storage); (3) the DRC deck's `--mp=1`, kept. No part gets under a
proportional share (90 of 146.4, 61 % of its fd3caba CPU time) without dropping work; pytest
came to 69 %. One extracted-core deck took 4.2 s of CPU alone on an idle machine and 4.2 s among
eight in a CI run; in the two-core run the same parts took 10-30 % more.

The budget needs revision 2's gates gone: core revision 3 step 3 (issue 39) moves the mux, the
mixed bench and the Monte Carlo onto the revision-3 core and retires the four revision-2 gates
(51 CPU-min of gates and about 5 of pytest at fd3caba), which by this inventory leaves about
80 CPU-min before the revision-3 Monte Carlo it adds (an estimate, not a run).
