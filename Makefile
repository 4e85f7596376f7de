PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/jamtank_sequencer_cosim.vvp

.PHONY: all rtl transient layout layout-png wide-spacing extract test unit signoff clean crossings band-fine \
  model-params band-map rc-check pn-budget

all: rtl layout transient

rtl: $(VVP)

$(VVP): rtl/jamtank_sequencer.sv tb/jamtank_sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s jamtank_sequencer_cosim -o $@ $^

# the drawn oscillator group: Magic places the kit's generators, then the resistors get the layers Magic leaves out
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/jamtank_oscillator.gds

# the script takes every device size from the group's schematic
GROUP_SCHEMATIC := spice/jamtank_oscillator.sp spice/jamtank_core.sp spice/jamtank_tail.sp spice/jamtank_bank.sp \
  spice/jamtank_varactor.sp

build/layout/jamtank_oscillator.gds: layout/jamtank_oscillator.tcl scripts/gds_resistor_layers.py $(GROUP_SCHEMATIC)
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/jamtank_oscillator.tcl > magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }
	grep -q '^jamtank_oscillator: bbox' build/layout/magic.log || { tail -n 20 build/layout/magic.log; exit 1; }
	$(PYTHON_KLAYOUT) scripts/gds_resistor_layers.py $@

layout-png: layout
	$(PYTHON_KLAYOUT) scripts/layout_png.py build/layout/jamtank_oscillator.gds doc/jamtank_oscillator_layout.png

# the kit's deck misses a gap between two wide lines, so these rules are measured here as well
wide-spacing: layout
	$(PYTHON_KLAYOUT) scripts/wide_spacing.py build/layout/jamtank_oscillator.gds jamtank_oscillator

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

test: unit wide-spacing signoff

clean:
	rm -rf build

# records too long for CI, each written to build/, from where its figures are copied into doc/. The passive
# crossings run coverage at both supplies and temperatures, and the band plan's two ends with mismatch where
# each has the least room (records/crossings.toml)
CROSSING_BENCHES := startup supply powerdown coverage band

crossings: rtl extract
	mkdir -p build/crossings
	signoff sim signoff/jamtank.toml $(CROSSING_BENCHES) --corner fast --at vdd=1.08 --samples 0 \
	  --out build/crossings/fast_low_supply | tee build/crossings/fast_low_supply.log
	signoff sim signoff/jamtank.toml $(CROSSING_BENCHES) --corner slow_cold --at vdd=1.32 --samples 0 \
	  --out build/crossings/slow_cold_high_supply | tee build/crossings/slow_cold_high_supply.log
	signoff sim records/crossings.toml $(CROSSING_BENCHES) --corner fast_slow_passives,slow_fast_passives \
	  --samples 0 --out build/crossings/passives | tee build/crossings/passives.log
	signoff sim records/crossings.toml lowest_edge --corner slow_fast_passives --at band=7 --at tune=1.0 \
	  --at vdd=1.08 --at temp=-20 --samples 8 --out build/crossings/lowest_edge | tee build/crossings/lowest_edge.log
	signoff sim records/crossings.toml highest_edge --corner fast_slow_passives --at band=0 --at tune=0.2 \
	  --at vdd=1.32 --at temp=85 --samples 8 --out build/crossings/highest_edge | tee build/crossings/highest_edge.log

band-fine: extract
	mkdir -p build/band_fine
	sed 's/^let step = 0.05/let step = 0.025/' benches/band.sp > build/band_fine/band.sp
	signoff sim records/band_fine.toml band_fine --corner fast_cold --at band=0 --samples 0 \
	  --out build/band_fine/run | tee build/band_fine/band_fine.log

# extraction for the macro's runs: Magic's netlist with each transistor's fingers merged into one
# device, which simulates about ten times faster and keeps every parasitic capacitor. The group's sign-off
# configuration names this merged netlist, so the single-finger extraction comes from records/oscillator_c.toml
extract: build/extracted/jamtank_oscillator_merged.spice


# the tank wiring's series R and L, which no extraction holds: the top level must carry the script's figures
WIRING := build/layout/jamtank_oscillator.gds build/layout/jamtank_oscillator.taps layout/tank_capacitance.txt

build/extracted/jamtank_oscillator_merged.spice: build/layout/jamtank_oscillator.gds $(GROUP_SCHEMATIC) \
  scripts/merge_fingers.py scripts/tank_wiring.py layout/tank_capacitance.txt spice/jamtank.sp
	$(PYTHON) scripts/tank_wiring.py $(WIRING) --check spice/jamtank.sp
	signoff extract records/oscillator_c.toml jamtank_oscillator
	$(PYTHON) scripts/merge_fingers.py build/extracted/jamtank_oscillator.spice $@ \
	  --schematic $(GROUP_SCHEMATIC) --top jamtank_oscillator

# the model's parameters at tt, committed for the sequencer testbench
model-params: extract
	mkdir -p build
	signoff sim signoff/jamtank.toml model --corner tt --samples 0 --out build/model_params > build/model_params.log 2>&1
	{ echo "# generated by make model-params"; cat build/model_params/spec/model/tt/jamtank_model.params; } \
	  > tb/jamtank_model_tt.params

# the model's band map on its 10 mV grid at every corner
band-map: extract
	mkdir -p build
	signoff sim signoff/jamtank.toml model --corner tt,slow,slow_cold,fast,fast_cold --samples 0 \
	  --out build/band_map > build/band_map.log 2>&1
	$(PYTHON) scripts/band_map.py build/band_map records/band_map.csv doc/band_map_table.rst \
	  tt slow slow_cold fast fast_cold

# the group's start-up row on the capacitance extraction, on it with the wiring script's R at band 111 (the
# bench's band) between coil and group, and on a resistance extraction, all three of single fingers; not in CI
RC_CORNERS := tt slow slow_cold fast fast_cold

rc-check: extract
	rm -rf build/rc_check
	mkdir -p build/rc_check
	$(PYTHON) scripts/tank_wiring.py $(WIRING) > build/rc_check/wiring.txt
	r=$$(awk '/^tank[pn]_r_eq_ohm_111 = / { sum += $$3; n++ } END { if (n == 2) printf "%.4f", sum / 2 }' \
	  build/rc_check/wiring.txt); test -n "$$r"; corners=$$(echo $(RC_CORNERS) | tr ' ' ,); \
	signoff sim records/oscillator_c.toml startup --corner $$corners --samples 0 \
	  --out build/rc_check/capacitance > build/rc_check/capacitance.log && \
	signoff sim records/oscillator_c.toml startup --corner $$corners --samples 0 --at wire_r=$$r \
	  --out build/rc_check/estimate > build/rc_check/estimate.log && \
	for d in build/rc_check/estimate/spec/startup/*_wire_r_*; do mv "$$d" "$${d%%_wire_r_*}"; done && \
	signoff sim records/oscillator_rc.toml startup --corner $$corners --samples 0 \
	  --out build/rc_check/resistance > build/rc_check/resistance.log && \
	$(PYTHON) scripts/rc_check.py build/rc_check doc/rc_check_table.rst $(RC_CORNERS) --estimate-ohm $$r

# the tank's loss by block and its noise by source at each corner's worst phase-noise point; not in CI.
# sim exits 1 where the phase_noise row misses its limit, so only a higher code stops it here, and the
# worst-point step fails on any run that left fewer than three points in its post.log
PN_CORNERS := tt slow slow_cold fast fast_cold

pn-budget: extract
	rm -rf build/pn_budget
	mkdir -p build/pn_budget
	corners=$$(echo $(PN_CORNERS) | tr ' ' ,); \
	signoff sim signoff/jamtank.toml phase_noise --corner $$corners --at band=0,7 --samples 0 -j 3 \
	  --out build/pn_budget/phase_noise > build/pn_budget/phase_noise.log || test $$? -eq 1
	for corner in $(PN_CORNERS); do \
	  set -- $$($(PYTHON) scripts/pn_budget.py worst build/pn_budget/phase_noise $$corner) && test $$# -eq 2 && \
	  signoff sim records/pn_budget.toml pn_budget --corner $$corner --at band=$$1 --at vt=$$2 --samples 0 -j 1 \
	    --out build/pn_budget/$$corner > build/pn_budget/$$corner.log || exit 1; \
	done
	$(PYTHON) scripts/pn_budget.py report build/pn_budget doc/phase_noise_budget.rst $(PN_CORNERS) \
	  --log build/pn_budget/assignment.log
