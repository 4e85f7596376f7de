PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/jamtank_sequencer_cosim.vvp

.PHONY: all rtl transient layout layout-png extract test unit signoff clean crossings band-fine

all: rtl layout transient

rtl: $(VVP)

$(VVP): rtl/jamtank_sequencer.sv tb/jamtank_sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s jamtank_sequencer_cosim -o $@ $^

# the drawn oscillator group: Magic places the kit's generators, then the resistors get the layers Magic leaves out
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/jamtank_oscillator.gds

build/layout/jamtank_oscillator.gds: layout/jamtank_oscillator.tcl scripts/gds_resistor_layers.py
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/jamtank_oscillator.tcl > magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }
	grep -q '^jamtank_oscillator: bbox' build/layout/magic.log || { tail -n 20 build/layout/magic.log; exit 1; }
	$(PYTHON_KLAYOUT) scripts/gds_resistor_layers.py $@

layout-png: layout
	$(PYTHON_KLAYOUT) scripts/layout_png.py build/layout/jamtank_oscillator.gds doc/jamtank_oscillator_layout.png

transient: rtl extract
	signoff sim signoff/jamtank.toml transient --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; SIGNOFF OPEN passes, FAIL and ERROR stop the run
signoff: rtl extract
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log || status=1; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf build

# records too long for CI, each written to build/ and copied by hand into doc/
CROSSING_BENCHES := startup supply powerdown coverage band

crossings: rtl layout
	mkdir -p build/crossings
	signoff sim signoff/jamtank.toml $(CROSSING_BENCHES) --corner fast --at vdd=1.08 --samples 0 \
	  --out build/crossings/fast_low_supply | tee build/crossings/fast_low_supply.log
	signoff sim records/crossings.toml $(CROSSING_BENCHES) --corner fast_slow_passives,slow_fast_passives \
	  --samples 0 --out build/crossings/passives | tee build/crossings/passives.log

band-fine: layout
	mkdir -p build/band_fine
	sed 's/^let step = 0.05/let step = 0.025/' benches/band.sp > build/band_fine/band.sp
	signoff sim records/band_fine.toml band_fine --corner fast_cold --at band=0 --samples 0 \
	  --out build/band_fine/run | tee build/band_fine/band_fine.log

# extraction for the macro's runs: Magic's netlist with each transistor's fingers merged into one
# device, which simulates about ten times faster and keeps every parasitic capacitor
extract: build/extracted/jamtank_oscillator_merged.spice

build/extracted/jamtank_oscillator_merged.spice: build/layout/jamtank_oscillator.gds spice/jamtank_oscillator.sp \
  spice/jamtank_core.sp spice/jamtank_tail.sp spice/jamtank_bank.sp spice/jamtank_varactor.sp scripts/merge_fingers.py
	signoff extract signoff/jamtank_oscillator.toml jamtank_oscillator
	$(PYTHON) scripts/merge_fingers.py build/extracted/jamtank_oscillator.spice $@
