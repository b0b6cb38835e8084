# KAODS: build, tests and the longer runs kept outside CI

IVERILOG ?= iverilog
PYTHON ?= python3
# KLayout's Python, with the klayout module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIG := signoff/kaods.toml
DRAWN := signoff/kaods_core.toml
COSIM_DIR := build/cosim

.PHONY: setup build cosim layout layout-png emitter-return sizing test chain chain-corners band-step mc crossings flow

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
# side by side, with the wall and CPU time of each and of every chain corner
TIME := /usr/bin/time -f "%C: wall %e s, cpu %U s user and %S s system"
test: build
	$(PYTHON) -m pytest -q tests
	mkdir -p build/ci
	$(TIME) -o build/ci/kaods_core.time signoff run $(DRAWN) > build/ci/kaods_core.log 2>&1 & drawn=$$!; \
	$(TIME) -o build/ci/kaods.time signoff run $(CONFIG); models=$$?; \
	wait $$drawn; core=$$?; \
	cat build/ci/kaods_core.log; \
	cat build/ci/kaods.time build/ci/kaods_core.time; \
	for run in build/signoff/kaods/spec/chain/*/; do \
	    if test -f $$run/post.log; then \
	        echo "chain $$(basename $$run): wall $$(( $$(stat -c %Y $$run/post.log) - $$(stat -c %Y $$run/run.sp) )) s, $$(grep -h '^chain: cpu' $$run/run.log || echo 'cpu not printed')"; \
	    else \
	        echo "chain $$(basename $$run): wall not known, the deck stopped before its post script"; \
	    fi; \
	done; \
	test $$models -eq 0 && test $$core -eq 0

# the main job: the whole chain at typical, printing its figures
chain: build
	signoff sim $(CONFIG) chain --corner tt

# the chain's start-up and band-edge runs at half their step, against its own at typical
band-step: build
	signoff sim $(CONFIG) chain --corner tt --at band_step=1.25e-13

# every block bench at the crossings of supply, temperature and passives, outside CI
crossings: build
	$(PYTHON) -m kaods.crossings

# the search logic through the kit's stock OpenROAD flow, with its violations and slack at both library corners
flow:
	signoff sim $(CONFIG) flow --samples 0 --out build/sim/flow -j 1
