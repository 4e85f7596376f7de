* jamtank_tail: pmos tail mirror with filtered gate line, power-down and bias legs

.subckt jamtank_tail vdd vss iref bias_en settle core_en tail ibuf ivar

* enable inverters
xbip bias_n bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xbin bias_n bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xcip core_n core_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xcin core_n core_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xsip settle_n settle vdd vdd sg13_lv_pmos w=1u l=0.13u
xsin settle_n settle vss vss sg13_lv_nmos w=0.5u l=0.13u

* reference diode, 250 uA from the bench sink; its source switch copies the tail's, always on
xrefrs refsource vss vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xref diode diode refsource vdd sg13_lv_pmos w=100u l=1u ng=10

* the iref path is opened in power-down, so the bench sink draws nothing through the macro
xrefsw diode bias_en iref vss sg13_lv_nmos w=10u l=0.13u ng=2
xrefup diode bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u

* gate-line filter, 20 kHz. The rhigh is shorted while settle is high, so the line charges
* through the diode in the bias phase; the tail gate leaks about 8 nA at fast, which sets its value.
xrfilt diode gate vss rhigh w=0.5u l=44.4u b=5
xbypn diode settle gate vss sg13_lv_nmos w=10u l=0.13u ng=2
xbypp diode settle_n gate vdd sg13_lv_pmos w=10u l=0.13u ng=2
xcfilt0 gate vdd cap_cmim w=29u l=29u
xcfilt1 gate vdd cap_cmim w=29u l=29u
xcfilt2 gate vdd cap_cmim w=29u l=29u
xcfilt3 gate vdd cap_cmim w=29u l=29u
xcfilt4 gate vdd cap_cmim w=29u l=29u
xcfilt5 gate vdd cap_cmim w=29u l=29u
xcfilt6 gate vdd cap_cmim w=29u l=29u
xcfilt7 gate vdd cap_cmim w=29u l=29u
xcfilt8 gate vdd cap_cmim w=29u l=29u
xcfilt9 gate vdd cap_cmim w=29u l=29u
xcfilt10 gate vdd cap_cmim w=29u l=29u
xcfilt11 gate vdd cap_cmim w=29u l=29u
xcfilt12 gate vdd cap_cmim w=29u l=29u
xcfilt13 gate vdd cap_cmim w=29u l=29u
xcfilt14 gate vdd cap_cmim w=29u l=29u
xcfilt15 gate vdd cap_cmim w=29u l=29u
xgateup gate bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u

* core tail, 12 reference units for 3.0 mA, 1 um long so that its flicker noise at 1 MHz stays
* below its thermal noise. It is switched in its source, where the switch sees the full supply.
xtailsw tailsource core_n vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48
xtail tail gate tailsource vdd sg13_lv_pmos w=1200u l=1u ng=120

* buffer bias leg from the filtered line, 50 uA
xleg_buf ibuf gate vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* tap leg from the diode, 200 uA; the taps have filters of their own
xleg_var ivar diode vdd vdd sg13_lv_pmos w=80u l=1u ng=8

.ends jamtank_tail
