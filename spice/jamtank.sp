* jamtank: top level

.subckt jamtank vdd vss iref vtune b0 b1 b2 bias_en settle core_en lop lon
xosc vdd vss iref vtune b0 b1 b2 bias_en settle core_en tankp tankn ibuf jamtank_oscillator
xcoil coilp coiln vss jamtank_coil
xbuf vdd vss ibuf tankp tankn lop lon jamtank_buffer

* tank wiring per side, coil pin to the group's elements, which extraction leaves out: the equivalent
* series inductance and resistance that scripts/tank_wiring.py gives for the built layout at band 111
lwirep coilp wirep 4.64p
rwirep wirep tankp 0.0529
lwiren coiln wiren 4.93p
rwiren wiren tankn 0.0631

* coil and buffer feeds
xcwcp coilp vss cparasitic c=25f
xcwcn coiln vss cparasitic c=25f
.ends jamtank
