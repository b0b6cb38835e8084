# KAODS: build, tests and the longer runs kept outside CI

IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG := signoff/kaods.toml
COSIM_DIR := build/cosim

.PHONY: setup build cosim sizing test chain chain-corners band-step mc crossings

setup:
	$(PYTHON) -m pip install -r requirements.txt
	$(MAKE) build

build: cosim

cosim: $(COSIM_DIR)/kaods_search.vvp

$(COSIM_DIR)/kaods_search.vvp: rtl/kaods_search.sv benches/cosim/kaods_search_cosim.sv
	mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -s kaods_search_cosim -o $@ $^

# gm/ID and fT tables, committed under sizing/
sizing:
	$(PYTHON) -m kaods.sizing

# the tests: own pytest cases, then the whole sign-off
test: build
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

# the main job: the whole chain at typical, printing its figures
chain: build
	signoff sim $(CONFIG) chain --corner tt

# band sweep with half the step, against the chain's own at typical
band-step: build
	signoff sim $(CONFIG) chain --corner tt --at band_step=1.25e-13

# every block bench at the crossings of supply, temperature and passives, outside CI
crossings: build
	$(PYTHON) -m kaods.crossings
