# touchless-backscatter build

PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export MPLCONFIGDIR := $(CURDIR)/$(BUILD)/matplotlib

.PHONY: all sequencer gmid test check typical pulse-time clean

all: sequencer

# Compile the co-simulated sequencer
sequencer: $(BUILD)/sequencer.vvp

$(BUILD)/sequencer.vvp: rtl/sequencer.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -o $@ $<

$(BUILD):
	mkdir -p $@

# Build the gm/ID sizing tables
gmid:
	$(PYTHON) design/gmid.py

# Run the unit tests
test: sequencer
	$(PYTHON) -m pytest -q tests

# Run the tests, then the sign-off of every configuration
check: test
	@for config in $(CONFIGS); do \
		echo "check: signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "check: pending items (signoff/pending)"
	@cat signoff/pending

# Run the channel at the typical corner and plot its piezo envelope
typical: sequencer
	signoff sim signoff/backscatter.toml record --corner tt --at vpk=3.2 --samples 0
	$(PYTHON) measure/plot_envelope.py build/signoff/backscatter.sim.record/spec/record/tt_vpk_3.2/channel.txt $(BUILD)/typical_envelope.png --arrivals 2e-6
	@echo "typical: envelope plotted in $(BUILD)/typical_envelope.png"

# Time one staircase pulse on one core at the slow corner
pulse-time: sequencer
	/usr/bin/time -f "pulse-time: %U s of processor time" signoff sim signoff/backscatter.toml staircase --corner slow --at vpk=3.2 --samples 0

clean:
	rm -rf $(BUILD)
