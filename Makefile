# evlogq: quadrature current-mode oscillator hard macro, IHP SG13G2.
#   make sim BENCH=osc CORNER=tt   one bench at one corner, through signoff sim (no mismatch seeds)
#   make seeds BENCH=osc           the same bench at tt with the 30 mismatch seeds of quad_mismatch
#                                  (SEED=S: another draw, sample k at .option seed=S*10000+k)
#   make seeds-table RUN=FOLDER    the design notes' table of those seeds from a run folder (FOLDER/spec/osc)
#   make spreads RUN=FOLDER        the datasheet's table of spreads over those seeds (min, median, max, sigma)
#   make step-check                osc at each corner at a 0.25 ns step, the reference for osc's own step
#   make loop                      the amplitude loop's design benches (servo_ac with its plant, servo_ota_tb) at each corner
#   make plant-seeds               the plant's growth rate at the servo's preset over 10 mismatch seeds
#   make blocks                    the block benches of peak_det, ptat_bias and centre at each corner
#   make budget                    the DC-level budget under mismatch: one device at a time, then one
#                                  device family over 10 seeds, at tt on the schematic (about 140 CPU-minutes)
#   make layout                    draw integ_ni and integ_inv in Magic (build/layout/, with their subcells)
#   make layout-png                doc/integ_ni_layout.png and doc/integ_inv_layout.png from the GDS that
#                                  signoff extract writes (needs ImageMagick's convert)
#   make signoff                   the whole sign-off run of the macro, of integ_ni and of integ_inv alone
#   make band2                     the macro's sign-off in both pilot bands (design/band2.toml: the first
#                                  band's rows, the second band's at tt on osc, and every other row again in
#                                  the second; about 250 CPU-minutes)
#   make seeds-band2               osc at tt in the second band with the 30 mismatch seeds of quad_mismatch
#   make ramp-fine                 the ramp bench at osc's step (design/ramp_fine.toml: THD, frequency, quadrature
#                                  and peaks after each tied supply ramp at each corner; about 150 CPU-minutes)
#   make test                      what CI runs: the project's own tests, then the sign-off
#   make setup                     the Python packages the benches' scripts import
#   make vce-deck                  rewrite benches/vce.sp after a cell gains or loses an NPN
#   make wire-loads                rewrite the schematic blocks' wire loads after a block gains or loses a device
#   make records                   the model's long records into doc/records.md (PARAMS=FILE: a model line)
#   make plots                     the datasheet's plots from the last sign-off run and the records
BENCH ?= osc
CORNER ?= tt
CONFIG ?= signoff/evlogq.toml
PYTHON ?= python3

.PHONY: band2 seeds-band2 ramp-fine setup sim seeds seeds-table spreads step-check loop plant-seeds blocks budget layout layout-png signoff test unit vce-deck wire-loads pending records plots

# the Python packages that the post scripts and the tests import (the EDA tools and the kit are
# on the machine: ngspice, signoff, $$PDK_ROOT/ihp-sg13g2)
setup:
	$(PYTHON) -m pip install -q numpy pytest matplotlib

# the macro's configuration takes integ_ni and integ_inv from their drawings, so sim draws them first
sim: setup layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 --out build/sim_$(BENCH)_$(CORNER)

seeds: setup layout
	signoff sim $(CONFIG) $(BENCH) --corner tt --at tmax=2n $(if $(SEED),--seed $(SEED)) --out build/seeds_$(BENCH)$(if $(SEED),_$(SEED))

RUN ?= build/signoff/evlogq
seeds-table:
	$(PYTHON) scripts/seeds_table.py $(RUN)

spreads:
	$(PYTHON) scripts/spreads.py $(RUN)

step-check: setup layout
	for c in tt slow fast; do \
	  signoff sim $(CONFIG) osc --corner $$c --samples 0 --at tmax=0.25n --out build/step_$$c || exit 1; \
	done

# design benches, one corner a run in its own folder; servo_ac runs the plant deck itself and
# prints its gain and balance, so plant is not run on its own here
loop: setup
	for c in tt slow fast; do \
	  signoff sim design/loop.toml servo_ac --corner $$c --samples 0 --out build/loop_servo_$$c || exit 1; \
	  signoff sim design/loop.toml servo_ota_tb --corner $$c --samples 0 --out build/loop_ota_$$c || exit 1; \
	done

# the plant's growth rate at the preset over the 10 mismatch seeds of the row plant_spread
plant-seeds: setup
	signoff sim design/loop.toml plant_preset --corner tt -j 4 --out build/loop_plant_seeds

blocks: setup
	for c in tt slow fast; do \
	  signoff sim design/block_peak_det.toml peak_det_tb --corner $$c --samples 0 --out build/block_pk_$$c || exit 1; \
	  signoff sim design/block_ptat_bias.toml ptat_bias_tb --corner $$c --samples 0 --out build/block_pb_$$c || exit 1; \
	  signoff sim design/block_centre.toml centre_tb --corner $$c --samples 0 --out build/block_ct_$$c || exit 1; \
	done

# three runs at a time; each case's cells are copies in build/budget/cases/NAME
BUDGET_SIM = signoff sim design/budget.toml budget --corner tt
budget: setup
	$(PYTHON) scripts/budget_cases.py
	$(BUDGET_SIM) --samples 0 --out build/budget/runs/nom > build/budget/nom.log 2>&1
	cut -d' ' -f1 build/budget/cases/list.txt | xargs -P 3 -I{} sh -c \
	  '$(BUDGET_SIM) --samples 0 -D cells=build/budget/cases/{} --out build/budget/runs/{} > build/budget/{}.log 2>&1'
	for f in hbt mos rc; do \
	  $(BUDGET_SIM) -j 3 --samples 10 -D cells=build/budget/cases/fam_$$f --out build/budget/runs/fam_$$f > build/budget/fam_$$f.log 2>&1 || exit 1; \
	done
	$(BUDGET_SIM) -j 3 --samples 10 --out build/budget/runs/fam_all > build/budget/fam_all.log 2>&1
	$(PYTHON) scripts/budget_table.py md
	$(PYTHON) scripts/budget_table.py moves

MAGICRC = $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# both scripts write their generated subcells into build/layout; lvs of each cell, run after
# both, would fail if one had overwritten a subcell of the other
layout:
	rm -rf build/layout && mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ_ni.tcl < /dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ_inv.tcl < /dev/null > build/layout-inv.log 2>&1 || (tail -20 build/layout-inv.log; exit 1)
	@test -f build/layout/integ_ni.mag && test -f build/layout/integ_inv.mag

# 1100 px in 16 colours keep the pictures under 150 kB
layout-png: layout
	signoff extract signoff/integ_ni.toml integ_ni
	signoff extract signoff/integ_inv.toml integ_inv
	$${PYTHON_EXE:-python3} layout/png.py build/extracted/integ_ni.gds doc/integ_ni_layout.png
	$${PYTHON_EXE:-python3} layout/png.py build/extracted/integ_inv.gds doc/integ_inv_layout.png
	convert doc/integ_inv_layout.png -filter point -resize 1100x +dither -colors 16 PNG8:doc/integ_inv_layout.png

# the model bench's failure is written into doc/records.md, and records.py then exits non-zero
records: setup layout
	mkdir -p build/records
	openvaf models/evlogq.va -o build/records/evlogq.osdi
	$(PYTHON) benches/records.py step bench -- signoff sim $(CONFIG) model --corner tt --samples 0 --out build/records/bench
	$(PYTHON) benches/records.py $(if $(PARAMS),--params $(PARAMS))

plots: setup
	$(PYTHON) doc/plots.py build/signoff/evlogq --records build/records

vce-deck:
	$(PYTHON) scripts/gen_npn_probe.py

wire-loads:
	$(PYTHON) scripts/wire_loads.py

unit: setup
	$(PYTHON) -m pytest -q tests

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# Each configuration's last line is its verdict; only SIGNOFF PASS is signed off. OPEN (all that
# failed is listed in signoff/pending) exits 0; FAIL and ERROR exit non-zero and stop make.
# signoff run compares the locked files with ../shared/lock itself (N/A in a clone with nothing
# beside it), so no separate signoff lock step stands here.
signoff: setup layout
	signoff run signoff/integ_ni.toml
	signoff run signoff/integ_inv.toml
	signoff run signoff/evlogq.toml

# not in CI's run: both bands whole cost more than its 200 CPU-minutes (signoff/pending,
# pilot_band_2); CI runs the second band's rows at tt on osc, which signoff/evlogq.toml holds
band2: setup layout
	signoff run design/band2.toml

seeds-band2: setup layout
	signoff sim $(CONFIG) osc --corner tt --at band=1 --out build/seeds_band2

# one run a ramp and corner, eight at a time, each in its own folder
RAMPS = 0.1u 1u 3u 5u 7u
ramp-fine: setup layout
	for c in tt slow fast; do for r in $(RAMPS); do echo $$c $$r; done; done | \
	  xargs -P 8 -n 2 sh -c 'signoff sim design/ramp_fine.toml ramp --corner $$0 --samples 0 \
	    --at fine=1 --at tramp=$$1 --out build/ramp_fine/$${0}_$$1 > build/ramp_fine_$${0}_$$1.log 2>&1; \
	    tail -n 12 build/ramp_fine_$${0}_$$1.log'

test: unit pending signoff
