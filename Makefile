# touchless-backscatter build

PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build
CROSSED_BENCHES := ldo_loop ota_loop ssf_loop noise modulator rectifier restart
DRAWN := bridge modulator comparator
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKAGES := $(BUILD)/requirements.stamp
export MPLCONFIGDIR := $(CURDIR)/$(BUILD)/matplotlib

.PHONY: all sequencer gmid test layout reduce layout-plots check typical pulse-time step-check reference amplitude-phase crossed clean

all: sequencer

# Compile the co-simulated sequencer
sequencer: $(BUILD)/sequencer.vvp

$(BUILD)/sequencer.vvp: rtl/sequencer.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -o $@ $<

$(BUILD):
	mkdir -p $@

# Install the Python packages once per clone
# The distribution may mark the system Python as externally managed, and pip
# is told to install into it anyway, as on the CI machine.
$(PACKAGES): requirements.txt | $(BUILD)
	@echo "packages: installing requirements.txt"
	@PIP_BREAK_SYSTEM_PACKAGES=1 PIP_DISABLE_PIP_VERSION_CHECK=1 \
		$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt
	@touch $@

# Build the gm/ID sizing tables
gmid: $(PACKAGES)
	$(PYTHON) design/gmid.py

# Run the unit tests
test: sequencer $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# Draw the core's layout into build/gds
layout: $(PACKAGES)
	$(PYTHON) layout/draw.py

# Extract the drawn blocks and merge their fingers into build/reduced
reduce: layout
	@for cell in $(DRAWN); do \
		echo "reduce: signoff extract signoff/$$cell.toml $$cell"; \
		signoff extract -D netlist= signoff/$$cell.toml $$cell || exit 1; \
	done
	$(PYTHON) layout/reduce.py $(DRAWN)

# Plot the drawn blocks into doc/ for the README
layout-plots: layout
	$(PYTHON) layout/plot.py $(DRAWN)

# Run the tests, then the sign-off of every configuration
# Every configuration runs even after one has failed, so that each verdict is
# printed; the target fails afterwards if any did.
check: test reduce
	@status=0; for config in $(CONFIGS); do \
		echo "check: signoff run $$config"; \
		signoff run $$config || { echo "check: $$config did not pass"; status=1; }; \
	done; \
	echo "check: pending items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

# Run the channel at the typical corner and plot its piezo envelope
typical: sequencer reduce
	signoff sim signoff/backscatter.toml record --corner tt --at vpk=3.2 --samples 0
	$(PYTHON) measure/plot_envelope.py build/signoff/backscatter.sim.record/spec/record/tt_vpk_3.2/channel.txt $(BUILD)/typical_envelope.png --arrivals 2e-6
	@echo "typical: envelope plotted in $(BUILD)/typical_envelope.png"

# Time the staircase and the wakeup deck at the slow corner, one core each
# A missed row still ends the run with a status of 1, so both benches run and
# the target fails afterwards if either did.
pulse-time: sequencer reduce
	@status=0; for bench in staircase wakeup; do \
		/usr/bin/time -f "pulse-time: $$bench %U s user, %S s system" \
			signoff sim signoff/backscatter.toml $$bench --corner slow --at vpk=3.2 --samples 0 \
			--out $(BUILD)/pulse-time/$$bench || status=1; \
	done; exit $$status

# Compare the staircase at tt with a 1 ns maximum step and with a tight reference
step-check reference: sequencer reduce
	signoff sim signoff/backscatter.toml $(if $(filter step-check,$@),staircase_fine,staircase_reference) \
		--corner tt --at vpk=3.2 --samples 0 --out $(BUILD)/$@

# Shift of the chopper phase between pulses of 3.2 and 4.5 V peak
amplitude-phase: sequencer reduce
	signoff sim design/amplitude.toml amplitude --corner tt,slow,fast --samples 0 -j 3 \
		--out $(BUILD)/amplitude-phase

# Block benches at the crossed corners, outside the sign-off
crossed: sequencer reduce
	signoff sim design/crossed.toml $(CROSSED_BENCHES) -j 2 --samples 0 --out $(BUILD)/crossed

clean:
	rm -rf $(BUILD)
