# ------------------------------------------------------------------------------
# Makefile    caylock benches, tests and sign-off
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM     := build/signoff/caylock.sim

.PHONY: test unit signoff loop vco corners clean

# tests and sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q

signoff:
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep -v '^$$'
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

# main job: the transistor loop at tt and its lock transient
loop:
	signoff sim signoff/caylock.toml loop --corner tt
	$(PYTHON) tools/plot_lock.py $(SIM).loop/spec/loop/tt doc/lock_transient.png

vco:
	signoff sim signoff/caylock.toml vco --corner tt
	$(PYTHON) tools/plot_tuning.py $(SIM).vco/spec/vco/tt doc/tuning_curves.png

# longer sweeps, recorded in runs/
corners:
	mkdir -p runs
	for corner in tt ss ff; do \
	    signoff sim signoff/caylock.toml loop --corner $$corner > runs/loop_$$corner.txt 2>&1 || true; \
	done

clean:
	rm -rf build
