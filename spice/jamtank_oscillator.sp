* jamtank_oscillator: core, tail, bank, varactor and tank wiring, the drawn group

.subckt jamtank_oscillator vdd vss iref vtune b0 b1 b2 bias_en settle core_en tankp tankn ibuf
xtail vdd vss iref bias_en settle core_en tail ibuf ivar jamtank_tail
xcore vdd tail tankp tankn jamtank_core
xbank vdd vss bias_en b0 b1 b2 tankp tankn jamtank_bank
xvar vdd vss ivar settle vtune tankp tankn jamtank_varactor

* fixed tank capacitance, differential
xcfix tankp tankn cap_cmim w=15.85u l=15.85u

* estimated tank wiring
xcwp tankp vss cparasitic c=40f
xcwn tankn vss cparasitic c=40f
xcwt tail vss cparasitic c=30f
.ends jamtank_oscillator
