# =============================================================================
# Makefile    raw files and stimuli of the measurement tests
# =============================================================================

# The test session runs this first. Raw files are waveforms and are not committed.

PYTHON  ?= python3
NGSPICE ?= ngspice
ROOT    := ../..

RAWS    := one_pole_ac.raw one_pole_fast_ac.raw rc_pulse.raw startup_rc.raw settle_rc.raw \
           resistor_noise_16k.raw resistor_noise_4k.raw \
           chain.raw chain_train.raw train_rc.raw
ASCII   := rc_pulse_ascii.raw one_pole_ac_ascii.raw
X_POLES := $(foreach deck,x_pole x_pole_other x_pole_string,$(deck)_2k.raw $(deck)_16k.raw)
STIMULI := chain_stimulus.spice chain_train_stimulus.spice
DAMAGES := zeroed_half zeroed_block truncated short
SWEEPS  := $(RAWS:.raw=) $(ASCII:.raw=)
DAMAGED := $(foreach sweep,$(SWEEPS),$(foreach damage,$(DAMAGES),$(sweep)_$(damage).raw)) \
           startup_rc_op_truncated.raw startup_rc_op_short.raw

all: $(RAWS) $(ASCII) $(X_POLES) $(DAMAGED)

# A failed run must not leave an empty file that counts as made.
.DELETE_ON_ERROR:

%_stimulus.spice: $(wildcard $(ROOT)/sahtia_meas/*.py)
	cd $(ROOT) && $(PYTHON) -m sahtia_meas stimulus $* > tests/cases/$@

%.raw: %.sp
	$(NGSPICE) -b $< > $*.log 2>&1
	rm -f $*.log

chain.raw: chain_stimulus.spice toy_front_end.spice
chain_train.raw: chain_train_stimulus.spice toy_front_end.spice
startup_rc_op.raw: | startup_rc.raw ;

%_2k.raw %_16k.raw: %.sp x_pole.inc
	$(NGSPICE) -b $< > $*.log 2>&1
	rm -f $*.log

# -----------------------------------------------------------------------------
# ASCII copies and damaged copies
# -----------------------------------------------------------------------------

rc_pulse_ascii.raw: ascii_copies.sp rc_pulse.raw one_pole_ac.raw
	$(NGSPICE) -b $< > ascii_copies.log 2>&1
	rm -f ascii_copies.log
one_pole_ac_ascii.raw: | rc_pulse_ascii.raw ;

define DAMAGE_RULE
%_$(1).raw: %.raw damage_raw.py
	$(PYTHON) damage_raw.py $(1) $$< $$@
endef
$(foreach damage,$(DAMAGES),$(eval $(call DAMAGE_RULE,$(damage))))

# files written as a side effect are dated by the run that writes them
startup_rc_op_truncated.raw startup_rc_op_short.raw: startup_rc.raw
$(DAMAGES:%=one_pole_ac_ascii_%.raw): rc_pulse_ascii.raw

clean:
	rm -f $(RAWS) startup_rc_op.raw $(ASCII) $(X_POLES) $(DAMAGED) $(STIMULI) *.log

.PHONY: all clean
