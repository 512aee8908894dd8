# AVELO build and checks
# every Python step (tests, the benches' post steps and commands under signoff, the model, plots,
# mismatch, table, the controller flow's reader) runs in .venv, made from requirements.txt by
# BASE_PYTHON's venv and pip
BASE_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python3
SIGNOFF := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := avelo_gm avelo_cmfb avelo_bias avelo_cbias avelo_ls
NETLISTS := $(CELLS:%=build/netlists/%.spice)
COSIM := build/cosim/avelo_ctrl_cosim.vvp build/cosim/ready_replay.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
comma := ,

.PHONY: all venv netlists layout test run check signoff table clean crossings margins supply-good mismatch plots ctrl-flow model portcap opstart

all: netlists

# PYTHON ENVIRONMENT: .venv from requirements.txt, made again when requirements.txt changes
venv: $(VENV)/requirements.txt

$(VENV)/requirements.txt: requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# NETLISTS
netlists: $(NETLISTS) build/netlists/avelo_integ.spice $(COSIM)

build/netlists/%.spice: cells/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/netlists $*.sch
	@grep -q -i '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

build/netlists/avelo_gm.spice: cells/avelo_gm_slice.sch cells/avelo_gm_slice.sym

# the drawn cell's schematic: avelo_integ with the leaf cells it holds
build/netlists/avelo_integ.spice: spice/avelo_integ.spice build/netlists/avelo_gm.spice build/netlists/avelo_cmfb.spice
	cat $^ > $@

# the range controller in Icarus: in func's d_cosim, and replayed by avelo.post on the ready
# benches' runs (the bench's module first: its timescale carries on)
build/cosim/%.vvp: benches/%.sv rtl/avelo_ctrl.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -s $* -o $@ $^

# LAYOUT of the integrator cell, from IHP's PCells
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout: build/layout/avelo_integ.gds

build/layout/avelo_integ.gds: layout/avelo_integ.py
	$(KLAYOUT) -r layout/avelo_integ.py

docs/avelo_integ_layout.png: layout/avelo_integ.py
	AVELO_PNG=$@ $(KLAYOUT) -r layout/avelo_integ.py

# SCHEMATIC PICTURES of the drawn avelo_cmfb and avelo_gm_slice (xschem, under a virtual display)
docs/avelo_cmfb.png docs/avelo_gm_slice.png: docs/%.png: cells/%.sch
	cd cells && xvfb-run -a xschem --tcl 'set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH :$(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem' \
	  --command 'xschem zoom_full; xschem print png $(CURDIR)/$@ 2600 800; exit' $*.sch < /dev/null

# TESTS
test: venv $(COSIM)
	$(PYTHON) -m pytest -q tests

# MAIN JOB: the func run at the typical corner, on the extracted cell; then its phases as they end
run: netlists layout venv
	@rm -rf build/run
	@echo "== func at tt: power-up in light-load, to fast and back (about 30 min on one core)"
	$(SIGNOFF) sim signoff/avelo.toml func --corner tt --out build/run
	@echo "== func's phases, each at the time it ends (build/run/spec/func/tt/func.dat)"
	@$(PYTHON) -m avelo.post func --phases build/run/spec/func/tt

# SIGN-OFF
signoff: netlists layout venv
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

check: netlists layout test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# RECORDED RUNS, outside CI (results in docs/runs.md)
CROSSINGS := sweeps/crossings.toml
JOBS ?=
crossings: netlists layout venv
	@mkdir -p build/crossings
	$(SIGNOFF) sim $(CROSSINGS) $(JOBS) integ_gm ac_fast ac_slow cmfb_fast cmfb_noload startup thd_fast power_order \
		--corner ss_bcs,ff_wcs,tt_wcs,tt_bcs --samples 0 --out build/crossings/corners > build/crossings/corners.txt 2>&1; status=$$?; cat build/crossings/corners.txt; exit $$status
	$(SIGNOFF) sim $(CROSSINGS) $(JOBS) thd_fast offset_fast --corner tt --at src_cm=-0.05,0.05 \
		--out build/crossings/source_cm > build/crossings/source_cm.txt 2>&1; status=$$?; cat build/crossings/source_cm.txt; exit $$status

# the avdd supply-good detector's static thresholds over the whole cube of corners
supply-good: netlists venv
	@mkdir -p build/supply_good
	$(SIGNOFF) sim sweeps/supply_good.toml $(JOBS) supply_good --samples 0 --out build/supply_good/run \
		> build/supply_good/supply_good.txt 2>&1; status=$$?; cat build/supply_good/supply_good.txt; exit $$status

# stack margins need the devices' own probes, so they run on the schematic
margins: netlists venv
	@mkdir -p build/margins
	$(SIGNOFF) sim signoff/avelo.toml $(JOBS) margin_fast --schematic --corner tt,slow,fast --at vdd=2.7,3.6 --at temp=-40,125 \
		--out build/margins/run > build/margins/margins.txt 2>&1; status=$$?; cat build/margins/margins.txt; exit $$status

# NEWTON'S START: the opstart bench at the cube's supply and temperature ends of each corner and at
# the typical point, both ranges; tools/opstart.py fits the nodeset to them (docs/failures/operating-point.md)
opstart: netlists layout venv
	@rm -rf build/opstart; mkdir -p build/opstart
	$(SIGNOFF) sim signoff/avelo.toml $(JOBS) opstart --corner tt,slow,fast --at vdd=2.7,3.6 --at temp=-40,125 \
		--samples 0 --out build/opstart/cube > build/opstart/cube.txt 2>&1 || { cat build/opstart/cube.txt; exit 1; }
	$(SIGNOFF) sim signoff/avelo.toml opstart --corner tt --at vdd=3.3 --at temp=27 --samples 0 --out build/opstart/tt > build/opstart/tt.txt 2>&1 \
		|| { cat build/opstart/tt.txt; exit 1; }
	$(PYTHON) tools/opstart.py spice build/opstart/cube/spec/opstart/* build/opstart/tt/spec/opstart/*

# MODEL against the transistors at the 12 points of its row, as CI runs it (results in docs/model.md)
model: netlists layout venv
	@mkdir -p build/model
	$(SIGNOFF) sim signoff/avelo.toml $(JOBS) model --corner tt,slow,fast \
		--at vdd=2.7,3.6 --at temp=-40,125 --out build/model/run > build/model/model.txt 2>&1; status=$$?; \
		cat build/model/model.txt; exit $$status

# MISMATCH SWEEP of the cutoff, outside CI (results in docs/runs.md)
# each corner at its own supply and temperature, as in signoff/avelo.limits.toml; a part runs with
# e.g. CORNERS=tt SAMPLES=20 NETLIST=schematic JOBS="-j 2"; beside them the model's own sweep
# (model_ac_fast, model_ac_slow: both integrators drawn apart) with MODEL_SAMPLES, 0 for none
CORNERS ?= tt slow fast
SAMPLES ?= 200
MODEL_SAMPLES ?= 100
NETLIST ?= extracted
mismatch: netlists layout venv
	@case "$(NETLIST)" in extracted) flag= ;; schematic) flag=--schematic ;; \
		*) echo "NETLIST is extracted or schematic, not $(NETLIST)"; exit 1 ;; esac; \
	mkdir -p build/mismatch; status=0; \
	for corner in $(subst $(comma), ,$(CORNERS)); do \
		case $$corner in \
			tt) at="--at vdd=3.3 --at temp=27" ;; \
			slow) at="--at vdd=2.7 --at temp=-40" ;; \
			fast) at="--at vdd=3.6 --at temp=125" ;; \
			*) echo "no corner $$corner"; exit 1 ;; esac; \
		rm -rf build/mismatch/$$corner; \
		echo "== $$corner: signoff sim signoff/avelo.toml $(JOBS) ac_fast ac_slow --corner $$corner --samples $(SAMPLES) $$at $$flag"; \
		$(SIGNOFF) sim signoff/avelo.toml $(JOBS) ac_fast ac_slow --corner $$corner --samples $(SAMPLES) $$at $$flag \
			--out build/mismatch/$$corner > build/mismatch/$$corner.txt 2>&1 || status=1; \
		tail -n 4 build/mismatch/$$corner.txt; \
		if [ "$(MODEL_SAMPLES)" != 0 ]; then \
			rm -rf build/mismatch/$${corner}_model; \
			echo "== $$corner: signoff sim signoff/avelo.toml $(JOBS) model_ac_fast model_ac_slow --corner $$corner --samples $(MODEL_SAMPLES) $$at $$flag"; \
			$(SIGNOFF) sim signoff/avelo.toml $(JOBS) \
				model_ac_fast model_ac_slow --corner $$corner --samples $(MODEL_SAMPLES) $$at $$flag \
				--out build/mismatch/$${corner}_model > build/mismatch/$${corner}_model.txt 2>&1 || status=1; \
			tail -n 4 build/mismatch/$${corner}_model.txt; \
		fi; \
	done; \
	$(PYTHON) -m avelo.mismatch build/mismatch --samples $(SAMPLES) --model-samples $(MODEL_SAMPLES) \
		--corners $(subst $(comma), ,$(CORNERS)) \
		> build/mismatch/summary.md || status=1; \
	cat build/mismatch/summary.md; exit $$status

# PORT CAPACITANCES of the extracted integrator by side, from the configuration that the benches
# simulate it under (results in docs/layout.md)
portcap: layout venv
	@mkdir -p build/portcap
	$(SIGNOFF) extract signoff/avelo.toml avelo_integ --out build/portcap/extract --to build/portcap
	$(PYTHON) -m avelo.portcap build/portcap/avelo_integ.spice

# DATASHEET PLOTS: the response of both ranges at tt and at the extremes of the cutoff (slow at 125 C,
# 2.7 V; fast at -40 C, 3.6 V) and the noise density at tt, extracted, no mismatch; the histogram of
# the last make mismatch
PLOT_SIM = $(SIGNOFF) sim signoff/avelo.toml $(JOBS) --samples 0
plots: netlists layout venv
	@test -d build/mismatch || { echo "no build/mismatch: make mismatch first"; exit 1; }
	@rm -rf build/plots; mkdir -p build/plots
	$(PLOT_SIM) ac_fast ac_slow noise_fast --corner tt --at vdd=3.3 --at temp=27 --out build/plots/tt > build/plots/tt.txt 2>&1 || { cat build/plots/tt.txt; exit 1; }
	$(PLOT_SIM) ac_fast ac_slow --corner slow --at vdd=2.7 --at temp=125 --out build/plots/slow > build/plots/slow.txt 2>&1 || { cat build/plots/slow.txt; exit 1; }
	$(PLOT_SIM) ac_fast ac_slow --corner fast --at vdd=3.6 --at temp=-40 --out build/plots/fast > build/plots/fast.txt 2>&1 || { cat build/plots/fast.txt; exit 1; }
	cat build/plots/tt.txt build/plots/slow.txt build/plots/fast.txt
	PYTHONPATH=. $(PYTHON) tools/plots.py response build/plots docs/avelo_response.png
	PYTHONPATH=. $(PYTHON) tools/plots.py noise build/plots docs/avelo_noise.png
	PYTHONPATH=. $(PYTHON) tools/plots.py mismatch build/mismatch docs/avelo_mismatch.png

# RANGE CONTROLLER through the kit's stock OpenROAD flow (work in build/ctrl_flow)
ctrl-flow: venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" flow/ctrl_flow.sh

# RESULTS TABLE
table: venv
	$(PYTHON) tools/results_table.py build/signoff/avelo/spec/table.md README.md

clean:
	rm -rf build
