# ADRO ringvco tile.  `make` builds and checks everything that exists; `make test` is CI.
SHELL := /bin/bash
.DEFAULT_GOAL := all
export PDK := ihp-sg13g2
export PYTHONDONTWRITEBYTECODE := 1
PYTHON_SYS ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
TOOLS := ngspice xschem magic klayout netgen yosys iverilog vvp

.PHONY: all help venv setup-check devices model spec netlist sim sim-full mc-ci pn-short pn mc check test div-sim \
        layout drc lvs guard-check area-check pex pex-extract pex-check clean mc-sim rtl-sim synth gl-sim reg-func reg-check reg-pnr reg-drc reg-lvs buf-sim buf-pex buf-pex-sim div-pex-sim mux-pex-sim mux-sim div-pex mux-pex mix-sim mix-short
MC_RUNS ?= 500
LAYOUT_CELLS ?= stage ring vref trimdac vtoi repbias vco_core buf50 div4 amux

help:           ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  make %-12s %s\n", $$1, $$2}'

all: drc lvs guard-check reg-drc reg-lvs check ## everything: benches, spec check, register, layout DRC/LVS/guard, area (default)

$(STAMP): requirements.txt
	@$(PYTHON_SYS) -c 'import sys; assert sys.version_info[:2] >= (3, 11), "Python >= 3.11 needed"' \
	  || { echo "ERROR: $(PYTHON_SYS) is not Python >= 3.11" >&2; exit 1; }
	$(PYTHON_SYS) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

venv: $(STAMP)  ## create .venv from the pinned requirements.txt

setup-check:    ## check tools and $PDK_ROOT/ihp-sg13g2 (stops naming what is missing)
	@missing=""; for t in $(TOOLS); do command -v $$t >/dev/null || missing="$$missing $$t"; done; \
	 if [ -n "$$missing" ]; then echo "ERROR: missing tool(s):$$missing" >&2; exit 1; fi
	@if [ -z "$$PDK_ROOT" ]; then echo "ERROR: PDK_ROOT is not set (export PDK_ROOT=<dir holding ihp-sg13g2>)" >&2; exit 1; fi
	@if [ ! -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" ]; then \
	  echo "ERROR: PDK_ROOT=$$PDK_ROOT has no ihp-sg13g2 kit ($$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice missing)" >&2; exit 1; fi
	@echo "set-up ok: $(TOOLS); kit $$PDK_ROOT/ihp-sg13g2; PDK=$(PDK)"

devices: $(STAMP) setup-check   ## extract device parameters per corner from the kit models
	$(PY) -m ringvco.devices

model: $(STAMP) setup-check     ## hand analysis: prints assumptions, writes build/results/model.csv
	$(PY) -m ringvco.model

spec: model     ## (re)write spec/spec.csv (brief figures, limits, model predictions)
	$(PY) -m ringvco.spec

netlist: $(STAMP) setup-check   ## write xschem schematics from ringvco.design and netlist them
	$(PY) -m ringvco.cells > /dev/null

sim: netlist    ## core benches, short form, CI corners -> build/results/schematic.csv
	$(PY) -m ringvco.benches --corners ci --form short

sim-full: netlist       ## core benches, full form (7 Vtune points), every corner -> build/results/schematic_full.csv, reports/spec_check_full.md
	$(PY) -m ringvco.benches --corners full --form full --out build/results/schematic_full.csv
	$(PY) -m ringvco.check --source schematic --corners full --blocks core --ids bench \
	  --results build/results/schematic_full.csv --report reports/spec_check_full.md

div-sim: $(STAMP) setup-check ## divide-by-4: schematic, bench at CI corners -> build/results/div4.csv, then its spec check
	$(PY) -m ringvco.div4 > /dev/null
	$(PY) -m ringvco.divbench --corners ci
	$(PY) -m ringvco.check --source schematic --corners ci --blocks div4 --results build/results/div4.csv \
	  --report build/results/check_div4.md

pn-short: sim   ## phase noise, short form, CI corners -> build/results/schematic_pn.csv
	$(PY) -m ringvco.pnbench --corners ci --form short

pn: sim         ## phase noise, full form (long records, Welch + jitter, mapping check), CI corners
	$(PY) -m ringvco.pnbench --corners ci --form full --out build/results/schematic_pn_full.csv

MC_CI_RUNS := 30

mc-ci: sim      ## Monte Carlo, CI form: $(MC_CI_RUNS) fixed seeds at the row's corners (tt, ss) -> build/results/mc.csv, spur forecast
	$(PY) -m ringvco.mc --runs $(MC_CI_RUNS)
	$(PY) -m ringvco.spur

mc-sim: sim     ## Monte Carlo mismatch, $(MC_RUNS) runs at the row's corners (tt, ss) -> build/results/mc.csv + histogram, spur forecast
	$(PY) -m ringvco.mc --runs $(MC_RUNS) --plot
	$(PY) -m ringvco.spur

mc: mc-sim      ## mc-sim, then CORE_PHASE_RMS against the table -> reports/spec_check_mc.md
	$(PY) -m ringvco.check --source mc --corners full --ids CORE_PHASE_RMS --report reports/spec_check_mc.md

check: spec sim pn-short mc-sim reg-func layout buf-sim div-sim mux-sim pex buf-pex-sim div-pex-sim mux-pex-sim ## every measured row against the table (schematic, phase noise, MC at $(MC_RUNS) runs, register, area, extracted core, buffer, divider and mux); reports/spec_check.md
	$(PY) -m ringvco.check --source model --corners full --ids model-only --report reports/spec_check_model.md
	rc=0; $(PY) -m ringvco.check --source schematic --source mc --source layout --corners ci --blocks core,treg,buf50,div4,amux \
	  --results build/results/schematic.csv build/results/schematic_pn.csv build/results/mc.csv \
	            build/results/layout.csv build/results/treg.csv build/results/buf50.csv build/results/div4.csv \
	            build/results/amux.csv || rc=1; \
	$(PEX_CHECK) || rc=1; $(BUF_PEX_CHECK) || rc=1; $(DIV_PEX_CHECK) || rc=1; $(MUX_PEX_CHECK) || rc=1; exit $$rc

test: spec sim mc-ci reg-pnr ## the CI check: benches (short, CI corners), trim-register macro, then pytest; "N passed, N failed"
	$(PY) -m pytest -q -rA tests --durations=10

layout: $(STAMP) setup-check ## Magic layout of the core cells, buf50, div4 and amux -> build/layout/<cell>.{mag,gds}, docs/layout_<cell>.png
	$(PY) -m ringvco.layout

drc: layout     ## KLayout DRC (kit deck, no density) of each layout cell + Magic DRC; fails on any violation
	$(PY) -m ringvco.verify drc $(LAYOUT_CELLS)

lvs: layout     ## KLayout LVS (kit deck, deep) vs the xschem LVS netlist, plus finger counts; fails on mismatch
	$(PY) -m ringvco.verify lvs $(LAYOUT_CELLS)

# ---- serial trim register (rtl/, digital/trimreg/; docs/trim_register.md)
REG_GDS := build/treg/orfs/results/ihp-sg13g2/trimreg/base/6_final.gds

rtl-sim: $(STAMP) setup-check   ## trim register: RTL simulation of the self-checking bench (Icarus)
	$(PY) -m ringvco.trimreg rtl-sim

synth: $(STAMP) setup-check     ## trim register: Yosys onto the kit's sg13g2_stdcell -> build/treg/trimreg_syn.v
	$(PY) -m ringvco.trimreg synth

gl-sim: synth   ## trim register: the same bench on the synthesised (and, if built, routed) netlist
	$(PY) -m ringvco.trimreg gl-sim

reg-func: $(STAMP) setup-check  ## trim register: rtl-sim + synth + gl-sim -> REG_FUNC in build/results/treg.csv
	$(PY) -m ringvco.trimreg func

reg-check: reg-func     ## trim register: hold REG_FUNC against the table; reports/spec_check_treg.md
	$(PY) -m ringvco.check --source schematic --blocks treg --results build/results/treg.csv --report reports/spec_check_treg.md

$(REG_GDS): rtl/trimreg.v $(wildcard digital/trimreg/*) | $(STAMP)
	$(PY) -m ringvco.trimreg pnr

reg-pnr: $(REG_GDS)     ## trim register: place and route with OpenROAD-flow-scripts (FLOW_HOME) -> build/treg/orfs
	@echo "routed macro: $(REG_GDS)"

reg-drc: $(REG_GDS)     ## trim register: kit KLayout DRC (full deck + antenna, no density) on the routed GDS
	$(PY) -m ringvco.trimreg drc

reg-lvs: $(REG_GDS)     ## trim register: kit KLayout LVS of the routed GDS vs its netlist (verdict parsed)
	$(PY) -m ringvco.trimreg lvs

pex-extract: layout ## Magic RC extraction of vco_core (flattened) -> build/pex/vco_core_rc.spice, phase-node capacitances
	$(PY) -m ringvco.pex extract vco_core
	$(PY) -m ringvco.pex extract vco_core --c-only

pex: pex-extract ## core benches (short, CI corners) on the extracted netlist -> build/results/pex.csv
	$(PY) -m ringvco.pex sim vco_core --corners ci

PEX_CHECK = $(PY) -m ringvco.check --source pex --ids bench --corners ci --results build/results/pex.csv \
	  --report reports/spec_check_pex.md
BUF_PEX_CHECK = $(PY) -m ringvco.check --source pex --blocks buf50 --results build/results/buf50_pex.csv \
	  --report build/results/spec_check_buf50_pex.md
DIV_PEX_CHECK = $(PY) -m ringvco.check --source pex --blocks div4 --corners ci --results build/results/div4_pex.csv \
	  --report build/results/spec_check_div4_pex.md
MUX_PEX_CHECK = $(PY) -m ringvco.check --source pex --blocks amux --corners ci --results build/results/amux_pex.csv \
	  --report build/results/spec_check_amux_pex.md

pex-check: pex  ## hold the extracted core's bench rows against the table -> reports/spec_check_pex.md
	$(PEX_CHECK)

guard-check: layout ## vco_core, buf50, div4, amux: closed p+ guard ring (contacts, metal1) around the block, tied to vss
	$(PY) -m ringvco.verify guard vco_core buf50 div4 amux

area-check: layout ## hold the measured core area (CORE_AREA) against the table; reports/spec_check_layout.md
	$(PY) -m ringvco.check --source layout --ids CORE_AREA --results build/results/layout.csv --report reports/spec_check_layout.md

buf-sim: $(STAMP) setup-check ## 50-ohm output buffer: schematic + bench at CI corners -> build/results/buf50.csv, checked
	$(PY) -m ringvco.bufbench --corners ci
	$(PY) -m ringvco.check --source schematic --blocks buf50 --results build/results/buf50.csv --report build/results/spec_check_buf50.md

buf-pex-sim: layout ## 50-ohm buffer: Magic RC extraction of the layout + bench at CI corners -> build/results/buf50_pex.csv (source pex)
	$(PY) -m ringvco.pex sim buf50 --corners ci

buf-pex: buf-pex-sim ## buf-pex-sim, then its rows held against the table (fails on a failing row)
	$(BUF_PEX_CHECK)

div-pex-sim: layout ## divide-by-4: Magic RC extraction of the layout (flattened, with tspc_div2) + bench at CI corners -> build/results/div4_pex.csv (source pex)
	$(PY) -m ringvco.pex sim div4 --corners ci

div-pex: div-pex-sim ## div-pex-sim, then its rows held against the table (fails on a failing row)
	$(DIV_PEX_CHECK)

build/bench_detail.json: # the core's centring point (make sim), only when missing
	$(MAKE) sim

mux-sim: $(STAMP) setup-check build/bench_detail.json ## analog test mux: schematic + bench with the core at its centring point, CI corners -> build/results/amux.csv, checked
	$(PY) -m ringvco.muxbench --corners ci
	$(PY) -m ringvco.check --source schematic --blocks amux --results build/results/amux.csv --report build/results/spec_check_amux.md

# mixed bench register netlist: syn = build/treg/trimreg_syn.v; routed = ORFS 6_final.v (make reg-pnr); auto = routed when newer than the RTL
MIX_NETLIST ?= syn

mix-sim: netlist synth build/bench_detail.json ## mixed bench: the trim register (gate level, kit stdcells by reference) shifts codes 3 and 12 into vco_core, CI corners, vs the tuning curves -> build/results/mixbench.json, docs/mixbench.png
	$(PY) -m ringvco.amux > /dev/null
	$(PY) -m ringvco.mixbench --corners ci --form full --netlist $(MIX_NETLIST) --ref json --control --plot

mix-short: netlist synth ## mixed bench, CI short form (tt, one frame, 10 ps step) with the planted crossed-trim fault
	$(PY) -m ringvco.amux > /dev/null
	$(PY) -m ringvco.mixbench --corners tt --form short --netlist syn --ref run --fault --out build/results/mixbench_short.json

mux-pex-sim: layout build/bench_detail.json ## analog test mux: Magic RC extraction of the layout + its bench (core at its centring point) at CI corners -> build/results/amux_pex.csv (source pex)
	$(PY) -m ringvco.pex sim amux --corners ci

mux-pex: mux-pex-sim ## mux-pex-sim, then its rows held against the table (fails on a failing row)
	$(MUX_PEX_CHECK)

clean:          ## remove built files (build/, .venv stays)
	rm -rf build
