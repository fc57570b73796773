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
SERVO_BENCHES := servo_dc servo_loop servo_ambient servo_noise servo_power servo_settle servo_startup \
                 servo_curves servo_modes

.PHONY: all stimulus layout logic sim plots datasheet datasheet-servo crossings mismatch test pytest signoff clean model model-fit model-sweep model-train \
        servo-train servo-ambient servo-settle-code00

all: stimulus layout logic model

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

# Gain decode through the stock flow, and its routed netlist as kit cells
LOGIC_RESULTS := build/logic/flow/results/sky130hd/gain_decode/base
KIT_SPICE     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

logic: build/logic/gain_decode.spice

build/logic/flow.txt: rtl/gain_decode.sv flow/config.mk flow/gain_decode.sdc flow/run.sh flow/report.tcl
	mkdir -p build/logic
	rm -f $@
	flow/run.sh build/logic/flow > $@.part
	mv $@.part $@

build/logic/gain_decode.spice: build/logic/flow.txt flow/spice_netlist.py
	$(PYTHON) flow/spice_netlist.py $(LOGIC_RESULTS)/6_final.v $(LOGIC_RESULTS)/6_final.spef \
	    $(KIT_SPICE) $@ --ports g1 g0 sel1 sel2 sel3

# Verilog-A model
model: build/model/vcii.osdi

build/model/vcii.osdi: model/vcii.va
	mkdir -p build/model
	openvaf $< -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# Whole circuit at typical
sim: all
	@for bench in $(BENCHES); do signoff sim signoff/sahtia.toml $$bench --corner tt || exit 1; done

# Datasheet plots, generated into doc/ from typical-corner runs
plots: all
	signoff sim signoff/sahtia.toml chain_train bandwidth noise two_photon --corner tt --samples 0 --out build/signoff/plots
	$(PYTHON) doc/plots.py
	klayout -zz -r doc/layout_png.py -rd gds=build/vcii_core.gds -rd png=doc/vcii_core_layout.png \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# Datasheet, generated from the sign-off runs
datasheet: all model-sweep
	signoff sim signoff/sahtia.toml $(SERVO_BENCHES) -j 2 --out build/signoff/datasheet_servo
	signoff run signoff/vcii_core.toml
	signoff run signoff/sahtia.toml
	signoff sim signoff/sahtia.toml $(BENCHES) --schematic --out build/signoff/datasheet_schematic
	signoff sim signoff/sahtia.toml supply_rejection --corner tt,slow_cold,slow_hot,fast_hot --at gain=3 \
	    --out build/signoff/datasheet_supply
	signoff sim signoff/sahtia.toml follower_step --corner tt,slow_cold,slow_hot,fast_hot --at extra_load=9p \
	    --out build/signoff/datasheet_follower
	$(PYTHON) doc/datasheet.py

# Servo section of the datasheet, and its plots
datasheet-servo: all
	signoff sim signoff/sahtia.toml $(SERVO_BENCHES) -j 2 --out build/signoff/datasheet_servo
	$(PYTHON) doc/datasheet.py --section servo
	$(PYTHON) doc/plots.py servo

# Model records outside CI, written to doc/model_runs.rst and its plots
# The fit may fail at a corner; the records then note that corner as failed.
MODEL_FIT := build/signoff/model_fit

model-fit: all
	-signoff sim signoff/sahtia.toml model --corner tt,slow_cold,slow_hot,fast_hot -j 3 --out $(MODEL_FIT)

model-sweep: model-fit
	$(PYTHON) -m sahtia_model sweep $(MODEL_FIT)

model-train: model-fit
	$(PYTHON) -m sahtia_model train $(MODEL_FIT)

# Servo runs outside CI, written to doc/servo_runs.rst
# A missed row (the ambient bench with the servo off) still writes its run, so
# the record reads the runs and fails on any that is missing or garbled.
SERVO_TRAIN   := build/signoff/servo_train
SERVO_AMBIENT := build/signoff/servo_ambient
SERVO_JOBS    ?= 2

servo-train: all
	rm -rf $(SERVO_TRAIN) $(SERVO_TRAIN).log
	signoff sim signoff/sahtia.toml servo_train --corner tt --schematic --at gain=3 -j 1 \
	    --out $(SERVO_TRAIN) > $(SERVO_TRAIN).log 2>&1; status=$$?; cat $(SERVO_TRAIN).log; \
	    echo "signoff sim exit status $$status"
	$(PYTHON) doc/servo_runs.py

servo-settle-code00: all
	rm -rf build/signoff/servo_settle_code00 build/signoff/servo_settle_code00.log
	signoff sim signoff/sahtia.toml servo_settle --corner tt,slow_cold,slow_hot,fast_hot --at gain=0 \
	    --at amb=0,20u -j $(SERVO_JOBS) --out build/signoff/servo_settle_code00 \
	    > build/signoff/servo_settle_code00.log 2>&1; status=$$?; cat build/signoff/servo_settle_code00.log; \
	    echo "signoff sim exit status $$status"
	$(PYTHON) doc/servo_runs.py

servo-ambient: all
	rm -rf $(SERVO_AMBIENT) $(SERVO_AMBIENT).log
	signoff sim signoff/sahtia.toml servo_ambient --corner tt,slow_cold,slow_hot,fast_hot \
	    --at gain=0,1,2,3 --at servo=0,1 -j $(SERVO_JOBS) --out $(SERVO_AMBIENT) > $(SERVO_AMBIENT).log 2>&1; \
	    status=$$?; cat $(SERVO_AMBIENT).log; echo "signoff sim exit status $$status"
	$(PYTHON) doc/servo_runs.py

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
	rm -rf build/signoff build/vcii_core.gds build/extracted build/logic
