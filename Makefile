# ------------------------------------------------------------------------------
# Makefile    caylock benches, tests and sign-off
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM     := build/signoff/caylock.sim

.PHONY: test unit signoff layout layout-plot loop vco noise noise-corners corners flow datasheet plant clean

# tests and sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q

# The configurations run side by side, because the prescaler's own checks fit
# in the cores that the long loop benches leave idle. Each log is printed whole.
signoff: layout
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep -v '^$$' || echo "  none"
	@mkdir -p build; pids=""; for config in $(CONFIGS); do \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# drawn prescaler, built from its Magic script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -f build/layout/presc45.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/presc45.tcl </dev/null
	test -s build/layout/presc45.gds

layout-plot: layout
	$(PYTHON_EXE) tools/plot_layout.py build/layout/presc45.gds doc/presc45_layout.png

# main job: the transistor loop at tt and its lock transient
# The plot is drawn and the rows listed even when a row is missed, and make
# then exits with the simulation's status.
loop: layout
	@mkdir -p build; \
	signoff sim signoff/caylock.toml loop --corner tt 2>&1 | tee build/loop_tt.log; \
	status=$${PIPESTATUS[0]}; \
	if $(PYTHON) tools/plot_lock.py $(SIM).loop/spec/loop/tt doc/lock_transient.png; then \
	    echo "lock transient: doc/lock_transient.png"; \
	else status=1; fi; \
	echo "Rows at tt (met, missed or not measured):"; \
	grep -E '^row ' build/loop_tt.log | sed -E 's/^row ([A-Za-z0-9_]+), ([^:]*):.*/  \1: \2/' || echo "  no row was judged"; \
	exit $$status

vco: layout
	signoff sim signoff/caylock.toml vco --corner tt
	$(PYTHON) tools/plot_tuning.py $(SIM).vco/spec/vco/tt doc/tuning_curves.png

# random jitter estimate at tt, and at the slow and the hot fast corner
# The plot is drawn even when the row is missed, and make then exits with the bench's status.
noise: layout
	@mkdir -p runs build; \
	signoff sim signoff/caylock.toml noise --corner tt --out build/noise-tt > runs/noise-tt.txt 2>&1; \
	status=$$?; cat runs/noise-tt.txt; \
	$(PYTHON) benches/noise.py --table build/noise-tt/spec/noise/tt --plot doc/phase_noise.png || status=1; \
	exit $$status

noise-corners: layout
	mkdir -p runs
	for corner in ss ff_hot; do \
	    signoff sim signoff/caylock.toml noise --corner $$corner --out build/noise-$$corner \
	        > runs/noise-$$corner.txt 2>&1 || echo "noise at $$corner failed" >> runs/noise-$$corner.txt; \
	done

# longer sweeps, recorded in runs/ with their failures
# Each bench and corner is its own target, so `make -j8 corners` runs them side by side.
CORNERS       := tt ss ff ff_hot
CORNER_RUNS   := $(foreach corner,$(CORNERS),$(foreach bench,model loop,runs/$(bench)-$(corner).txt))

.PHONY: $(CORNER_RUNS)
corners: layout $(CORNER_RUNS)

$(CORNER_RUNS): runs/%.txt: layout
	@mkdir -p runs
	@bench=$$(echo $* | cut -d- -f1); corner=$$(echo $* | cut -d- -f2-); \
	signoff sim signoff/caylock.toml $$bench --corner $$corner --out build/corners/$* \
	    > $@ 2>&1 || echo "$$bench at $$corner failed" >> $@

# control logic through the stock flow, the flow bench alone
flow:
	signoff sim signoff/caylock.toml flow --out build/flow

# electrical tables of doc/datasheet.rst from the run that `make test` leaves
datasheet:
	$(PYTHON) tools/datasheet.py build/signoff/caylock $(DATASHEET_FLAGS)

# logic bench plant: the model bench's parameter file at tt, its title naming the commit
PLANT_RUN    ?= build/plant/model-tt
PLANT_PARAMS := $(PLANT_RUN)/spec/model/tt/caylock.params

plant: layout
	signoff sim signoff/caylock.toml model --corner tt --out $(PLANT_RUN)
	@test -s $(PLANT_PARAMS)
	@commit=$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD -- rtl model circuits benches pllbench || commit="$$commit with uncommitted changes"; \
	{ sed -n "1s/\$$/, commit $$commit/p" $(PLANT_PARAMS); sed 1d $(PLANT_PARAMS); } > tests/cases/model_tt.params
	@head -1 tests/cases/model_tt.params

clean:
	rm -rf build

# crossings outside the sign-off corners, run by hand and never by CI
# The table is written even when a run fails, and make then exits with 1.
CROSSING_BENCHES ?= vco presc model pwchk
CROSSING_JOBS    ?= 4

.PHONY: crossings
crossings: layout
	@$(PYTHON) tools/crossings.py run $(CROSSING_BENCHES) --jobs $(CROSSING_JOBS) --target crossings; \
	status=$$?; \
	$(PYTHON) tools/crossings.py table $(CROSSING_BENCHES) || status=1; \
	exit $$status
