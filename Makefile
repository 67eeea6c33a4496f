# evlogq: quadrature current-mode oscillator hard macro, IHP SG13G2.
#   make sim BENCH=osc CORNER=tt   one bench at one corner, through signoff sim
#   make signoff                   the whole sign-off run of the macro and of integ_ni alone
#   make test                      what CI runs: the project's own tests, then the sign-off
#   make setup                     the Python packages the benches' scripts import
#   make vce-deck                  rewrite benches/vce.sp after a cell gains or loses an NPN
BENCH ?= osc
CORNER ?= tt
CONFIG ?= signoff/evlogq.toml
PYTHON ?= python3

.PHONY: setup sim signoff test unit vce-deck pending

# the Python packages that the post scripts and the tests import (the EDA tools and the kit are
# on the machine: ngspice, signoff, $$PDK_ROOT/ihp-sg13g2)
setup:
	$(PYTHON) -m pip install -q numpy pytest matplotlib

sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

vce-deck:
	$(PYTHON) benches/gen_npn_probe.py

unit: setup
	$(PYTHON) -m pytest -q tests

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# Each configuration's last line is its verdict; only SIGNOFF PASS is signed off. OPEN (all that
# failed is listed in signoff/pending) exits 0; FAIL and ERROR exit non-zero and stop make.
signoff: setup
	signoff lock
	signoff run signoff/integ_ni.toml
	signoff run signoff/evlogq.toml

test: unit pending signoff
