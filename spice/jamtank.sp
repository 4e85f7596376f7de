* jamtank: top level

.subckt jamtank vdd vss iref vtune b0 b1 b2 bias_en settle core_en lop lon
xosc vdd vss iref vtune b0 b1 b2 bias_en settle core_en tankp tankn ibuf jamtank_oscillator
xcoil tankp tankn vss jamtank_coil
xbuf vdd vss ibuf tankp tankn lop lon jamtank_buffer

* coil and buffer feeds
xcwcp tankp vss cparasitic c=25f
xcwcn tankn vss cparasitic c=25f
.ends jamtank
