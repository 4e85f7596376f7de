PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/jamtank_sequencer_cosim.vvp

.PHONY: all rtl transient test unit signoff clean

all: rtl transient

rtl: $(VVP)

$(VVP): rtl/jamtank_sequencer.sv tb/jamtank_sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s jamtank_sequencer_cosim -o $@ $^

transient: rtl
	signoff sim signoff/jamtank.toml transient --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; SIGNOFF OPEN passes, FAIL and ERROR stop the run
signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log || status=1; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
