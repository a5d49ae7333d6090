# ADRO ringvco: multiphase ring-VCO test tile on IHP SG13G2

A 4-stage differential current-starved ring oscillator with 8 equally spaced phases for a
2400-2480 MHz BLE synthesizer (1.2 V `sg13_lv_nmos`/`sg13_lv_pmos`), with its periphery
(divide-by-4, 50-ohm buffer, analog test mux, serial trim register, IO pads) to follow.
The customer's brief is the contract; the specification table `spec/spec.csv` states it.

## Two commands

```sh
make         # set up (.venv from requirements.txt), check tools/kit, run everything, check the table
make test    # the CI check (.ci/run calls exactly this); ends with "N passed, N failed"
```

`make help` lists every target. Needs on PATH: ngspice, xschem, magic, klayout, netgen,
yosys; and `PDK_ROOT` pointing at a directory holding `ihp-sg13g2`. The Makefile sets
`PDK=ihp-sg13g2` itself (these machines default to sky130A) and stops with a message naming
whatever is missing. Python: any `python3` >= 3.11; the packages are pinned in
`requirements.txt` and installed into `.venv` by `make`.

## Where things are

| path | what |
|---|---|
| `spec/spec.csv` | the specification table: brief figure, limit, revision/reason, corners, sources, model prediction per corner |
| `spec/corners.csv` | the corner set (defined once, with reasons) |
| `ringvco/` | the one Python package: `env` (set-up check), `ngspice` (runner), `devices` (kit-model extraction per corner), `design` (every device size, once), `cells` (writes the xschem schematics and symbols from `design`), `xschem` (schematic writer and netlister), `model` (hand analysis), `benches` (core benches), `measure` (waveform measurements), `faults` (planted faults), `brief` (brief targets), `spec` (table writer), `check` (spec checker), `report`, `plots` |
| `xschem/` | core schematics and symbols: `stage`, `ring`, `vref`, `trimdac`, `vtoi`, `repbias`, `vco_core` |
| `docs/core_design.md` | core topology, sizes, results, hand analysis vs simulation, plots |
| `reports/spec_check.md` | the checker's last report (committed) |
| `ringvco/layout.py`, `ringvco/verify.py`, `layout/` | Magic layout generators (sizes from `design`, devices from the kit's Magic generators; helper procs and KLayout scripts in `layout/`), kit KLayout DRC/LVS runners, guard-ring check; `make layout drc lvs guard-check`; see `docs/layout.md` |
| `tests/` | pytest: model vs ngspice, checker planted faults, set-up check, layout DRC/LVS with planted faults; `tests/cases` (inputs we write), `tests/fixtures` (inputs from elsewhere) |
| `xschem/`, `sim/`, `verification/`, `rtl/`, `views/`, `docs/` | schematics and benches, ngspice control scripts, PEX scripts, Verilog, hand-over views, datasheet and reports (filled by later work) |

## Flow (data flows one way)

brief (`ringvco/brief.py`) -> model (`make model`, device parameters extracted from the kit
by ngspice at every corner) -> table (`make spec`) -> sizes (`ringvco/design.py`) -> xschem
schematics and netlist (`make netlist`) -> benches (`make sim`, `make sim-full`) ->
measurements (`build/results/<source>.csv`,
rows `id,corner,source,value`; source = model | schematic | mc | pex) -> checker (`make check`,
exits non-zero on any FAIL or missing measurement) -> `reports/spec_check.md`.

## Specification table status

FROZEN at milestone 1 (2026-12-16). With the core benches running, every limit was compared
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
| IHP SG13G2 kit | - | ihp-sg13g2 0.3.0 as installed in `$PDK_ROOT` |
| Python | 3.11 | 3.11.7; numpy 2.2.6, scipy 1.15.3, pandas 2.2.3, matplotlib 3.10.3, pytest 8.3.5 |

Every package the brief names was available; none was substituted.

## Known limitations (plainly)

- Core verified at schematic level only (no extracted simulation yet). Phase noise is PENDING: the checker shows it as such and
  never counts it as passed; the trnoise/Welch method is the next issue. Layout exists
  for every core cell and `vco_core` with its guard ring (`docs/layout.md`): all DRC clean;
  LVS clean except the DAC unit width (`wu` off the generator grid); core area 7255 um2 is
  over the 3000 um2 limit. Extraction and the periphery are not done yet.
- `make check` holds the core rows against schematic results at tt/ss/ff, and holds against
  the model only the rows that have no simulation method yet (Monte Carlo phase rms, phase
  noise, area, and the periphery hand figures).
- `make sim-full` (seven Vtune points, all five corners) passes every core row; it took
  13 min on 6 cores and is not part of CI.
- The hand model puts the trim bands about 0.5 GHz high and does not predict the pushing
  residual or the bias-limited start-up; `docs/core_design.md` says why.
- CI (`make test`) runs the short benches at tt/ss/ff, then pytest. A clean clone took
  12 min 41 s on 2 cores (taskset, 2026-12-16): benches 634 s, pytest 84 s, venv set-up the
  rest. `.ci/run` prints both wall times and ends with `N passed, N failed`.
