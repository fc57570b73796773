# =============================================================================
# Makefile    raw files and stimuli of the measurement tests
# =============================================================================

# The test session runs this first. Raw files are waveforms and are not committed.

PYTHON  ?= python3
NGSPICE ?= ngspice
ROOT    := ../..

RAWS    := one_pole_ac.raw one_pole_fast_ac.raw rc_pulse.raw startup_rc.raw \
           resistor_noise_16k.raw resistor_noise_4k.raw \
           chain.raw chain_train.raw
STIMULI := chain_stimulus.spice chain_train_stimulus.spice

all: $(RAWS)

%_stimulus.spice: $(wildcard $(ROOT)/sahtia_meas/*.py)
	cd $(ROOT) && $(PYTHON) -m sahtia_meas stimulus $* > tests/cases/$@

%.raw: %.sp
	$(NGSPICE) -b $< > $*.log 2>&1
	rm -f $*.log

chain.raw: chain_stimulus.spice toy_front_end.spice
chain_train.raw: chain_train_stimulus.spice toy_front_end.spice

clean:
	rm -f $(RAWS) $(STIMULI) *.log

.PHONY: all clean
