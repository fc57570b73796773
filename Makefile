# =============================================================================
# Makefile    build, simulate and sign off the sahtia front end
# =============================================================================

PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STIMULI := benches/chain_stimulus.inc benches/chain_train_stimulus.inc
BENCHES := transimpedance bandwidth bandwidth_ratio noise two_photon recovery power shift_loop \
           chain chain_train boost_loop follower_step startup y_impedance supply_rejection

.PHONY: all stimulus layout sim plots crossings mismatch test pytest signoff clean

all: stimulus layout

# Generated stimuli
stimulus: $(STIMULI)

benches/%_stimulus.inc: sahtia_meas/schedule.py sahtia_meas/stimulus.py
	$(PYTHON) -m sahtia_meas stimulus $* > $@

# Drawn core
layout: build/vcii_core.gds

build/vcii_core.gds: layout/vcii_core.tcl
	mkdir -p build
	rm -f $@
	$(MAGIC) layout/vcii_core.tcl </dev/null >build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s $@ || { tail -20 build/layout.log; echo "layout/vcii_core.tcl wrote no GDS" >&2; exit 1; }

# Whole circuit at typical
sim: all
	@for bench in $(BENCHES); do signoff sim signoff/sahtia.toml $$bench --corner tt || exit 1; done

# Datasheet plots, generated into doc/ from typical-corner runs
plots: all
	signoff sim signoff/sahtia.toml chain_train --corner tt
	signoff sim signoff/sahtia.toml bandwidth --corner tt
	$(PYTHON) doc/plots.py
	klayout -zz -r doc/layout_png.py -rd gds=build/vcii_core.gds -rd png=doc/vcii_core_layout.png \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# Runs outside CI, written to doc/crossings.rst
crossings: all
	$(PYTHON) crossings/run.py crossings

mismatch: all
	$(PYTHON) crossings/run.py mismatch

# Tests and sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build/signoff build/vcii_core.gds build/extracted
