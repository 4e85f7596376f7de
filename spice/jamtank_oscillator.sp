* jamtank_oscillator: core, tail, bank, varactor and tank wiring, the drawn group

.subckt jamtank_oscillator vdd vss iref vtune b0 b1 b2 bias_en settle core_en tankp tankn ibuf
xtail vdd vss iref bias_en settle core_en tail ibuf ivar jamtank_tail
xcore vdd tail tankp tankn jamtank_core
xbank vdd vss bias_en b0 b1 b2 tankp tankn jamtank_bank
xvar vdd vss ivar settle vtune tankp tankn jamtank_varactor

* fixed tank capacitance, two halves of opposite plates so that both tank lines see the same; 11.05 um
* (370 fF across the tank) centres the bands between the crossings of fast transistors with slow passives
* and slow transistors with fast passives (doc/design_notes.rst)
xcfixp tankp tankn cap_cmim w=11.05u l=11.05u
xcfixn tankn tankp cap_cmim w=11.05u l=11.05u

* the tank wiring's capacitance comes from extraction of the drawn layout (layout/jamtank_oscillator.tcl);
* its series R and L from scripts/tank_wiring.py, in the top level
.ends jamtank_oscillator
