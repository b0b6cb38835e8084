# KAODS: build, tests and the longer runs kept outside CI

IVERILOG ?= iverilog
PYTHON ?= python3
# KLayout's Python, with the klayout module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIG := signoff/kaods.toml
DRAWN := signoff/kaods_core.toml
COSIM_DIR := build/cosim

.PHONY: setup build cosim layout layout-png emitter-return sizing test chain chain-corners band-step band-convergence mc crossings phase-noise plots model-records search-table flow wake powerup

setup:
	$(PYTHON) -m pip install -r requirements.txt
	$(MAKE) build

build: cosim layout

cosim: $(COSIM_DIR)/kaods_search.vvp

$(COSIM_DIR)/kaods_search.vvp: rtl/kaods_search.sv benches/cosim/kaods_search_cosim.sv
	mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -s kaods_search_cosim -o $@ $^

# the drawn core, always redrawn because it takes seconds and a patched script must show
layout:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "PYTHON_EXE is not set (KLayout's Python)"; exit 1; }
	$(KLAYOUT_PYTHON) layout/kaods_core.py

# picture of the drawn core for the docs, committed
layout-png: layout
	$(KLAYOUT_PYTHON) layout/render_png.py

# the core bench at ss_hot, extracted and with the doubler's emitter return added (a recorded run outside CI)
emitter-return: layout
	$(KLAYOUT_PYTHON) layout/emitter_return.py
	signoff sim $(DRAWN) core --corner ss_hot --samples 0 --out build/sim/emitter_return_reference -j 1
	signoff sim build/emitter_return/kaods_core.toml core --corner ss_hot --samples 0 --out build/sim/emitter_return -j 1
	$(PYTHON) layout/emitter_return.py --compare build/sim/emitter_return_reference build/sim/emitter_return

# gm/ID and fT tables, committed under sizing/
sizing:
	$(PYTHON) -m kaods.sizing

# the tests: own pytest cases, then the whole sign-off of both configurations
# side by side, with the wall and CPU time of each and of every run
TIME := /usr/bin/time -f "%C: wall %e s, cpu %U s user and %S s system"
test: build
	mkdir -p build/ci
	$(TIME) -o build/ci/pytest.time $(PYTHON) -m pytest -q tests
	$(TIME) -o build/ci/kaods_core.time signoff run $(DRAWN) > build/ci/kaods_core.log 2>&1 & drawn=$$!; \
	$(TIME) -o build/ci/kaods.time signoff run $(CONFIG); models=$$?; \
	wait $$drawn; core=$$?; \
	cat build/ci/kaods_core.log; \
	cat build/ci/kaods.time build/ci/kaods_core.time; \
	$(PYTHON) -m kaods.ci_time build/ci build/signoff/kaods build/signoff/kaods_core; times=$$?; \
	test $$models -eq 0 && test $$core -eq 0 && test $$times -eq 0

# the main job: the whole chain at typical, printing its figures
chain: build
	signoff sim $(CONFIG) chain --corner tt

# the chain's start-up and band-edge runs at half their step, against its own at typical
band-step: build
	signoff sim $(CONFIG) chain --corner tt --at band_step=1.25e-13

# the edge runs of a finished chain run at typical, alone, at 0.5 to 0.0625 ps
EDGE_RUN ?= build/signoff/kaods/spec/chain/tt
band-convergence:
	$(PYTHON) benches/band_convergence.py $(EDGE_RUN) build/band_convergence --jobs 3

# the phase-noise estimate at every corner, from the model's records in doc/model
phase-noise: build
	signoff sim $(CONFIG) phase_noise --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --out build/sim/phase_noise -j 2

# power-down and restart of the whole circuit at each corner's searched code,
# one corner after another (a recorded run outside CI, under build/wake)
WAKE_CORNERS ?= ss_hot ss_cold tt ff_cold
wake: build
	signoff extract $(CONFIG) kaods_core
	for corner in $(WAKE_CORNERS); do $(PYTHON) benches/wake.py $$corner || exit 1; done

# the whole circuit from a 1 ns supply ramp with en low at each corner, for
# the wait before en (a recorded run outside CI, under build/powerup)
POWERUP_CORNERS ?= tt ss_cold ss_hot ff_cold
powerup: build
	for corner in $(POWERUP_CORNERS); do $(PYTHON) benches/powerup.py $$corner || exit 1; done

# the datasheet's plots: the model's records, and the core bench and the chain at typical (runs D1 and D2)
CORE_RUN ?= D1
CHAIN_RUN ?= D2
plots: build
	signoff sim $(CONFIG) core --corner tt --samples 0 --out build/sim/plots_core -j 1
	signoff sim $(CONFIG) chain --corner tt --samples 0 --out build/sim/plots_chain -j 1
	$(PYTHON) -m kaods.plots doc/model build/sim/plots_chain/spec/chain/tt/chain_search.raw $(CHAIN_RUN) \
	    build/sim/plots_core/spec/core/tt/core.raw $(CORE_RUN)

# every block bench at the crossings of supply, temperature and passives, outside CI
crossings: build
	$(PYTHON) -m kaods.crossings

# the model bench at every corner, one at a time, and its records under
# doc/model; a corner that fails is recorded too
MODEL_RUN ?= M1
MODEL_SIM := build/model
MODEL_CORNERS := tt ss_cold ss_hot ff_cold
model-records: build
	rm -rf $(MODEL_SIM)
	status=0; \
	for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --samples 0 --out $(MODEL_SIM)/$$corner -j 1 || status=1; \
	done; \
	$(PYTHON) -m kaods.model_records records $(MODEL_RUN) $(MODEL_SIM) doc/model && test $$status -eq 0

# the search's table for the cocotb bench, from the model records
search-table:
	$(PYTHON) -m kaods.model_records search-table $(MODEL_RUN) doc/model tests/cases/search_params.json

# the search logic through the kit's stock OpenROAD flow, with its violations and slack at both library corners
flow:
	signoff sim $(CONFIG) flow --samples 0 --out build/sim/flow -j 1
