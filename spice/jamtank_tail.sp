* jamtank_tail: pmos tail mirror with filtered gate line, power-down and bias legs

.subckt jamtank_tail vdd vss iref bias_en settle core_en tail ibuf ivar

* enable inverters
xbip bias_n bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xbin bias_n bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xcip core_n core_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xcin core_n core_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xsip settle_n settle vdd vdd sg13_lv_pmos w=1u l=0.13u
xsin settle_n settle vss vss sg13_lv_nmos w=0.5u l=0.13u

* reference diode, 275 uA from the bench sink; its source switch copies the tail's, always on
xrefrs refsource vss vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xref diode diode refsource vdd sg13_lv_pmos w=100u l=1u ng=10

* the iref path is opened in power-down, so the bench sink draws nothing through the macro
xrefsw diode bias_en iref vss sg13_lv_nmos w=10u l=0.13u ng=2
xrefup diode bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u

* gate-line filter, about 18 kHz with the tail's own 9 pF of gate, with the rhigh shorted while settle
* is high so that the line charges through the diode in the bias phase. The tail gate leaks about 8 nA at fast, which the rhigh turns
* into an offset of the tail current once settle falls, so it is kept near 0.3 MOhm.
xrfilt_1 diode rf1 vss rhigh w=0.5u l=50u
xrfilt_2 rf1 gate vss rhigh w=0.5u l=50u
xbypn diode settle gate vss sg13_lv_nmos w=40u l=0.13u ng=8
xbypp diode settle_n gate vdd sg13_lv_pmos w=40u l=0.13u ng=8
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

* core tail, 15.2 reference units for 4.2 mA, 1 um long so that its flicker noise at 1 MHz stays
* below its thermal noise. It is switched in its source, where the switch sees the full supply, and
* the switch keeps the reference switch's 20 um of width per unit.
xtailsw tailsource core_n vdd vdd sg13_lv_pmos w=305u l=0.13u ng=61
* drawn as four equal quarters
xtail_a tail gate tailsource vdd sg13_lv_pmos w=380u l=1u ng=38
xtail_b tail gate tailsource vdd sg13_lv_pmos w=380u l=1u ng=38
xtail_c tail gate tailsource vdd sg13_lv_pmos w=380u l=1u ng=38
xtail_d tail gate tailsource vdd sg13_lv_pmos w=380u l=1u ng=38

* charge return at core_en. The tail's channel forms when its source switch closes, and the charge
* it draws would leave the gate line about 30 mV off when settle falls. core_n falls at the same
* moment and returns the charge through these caps, so the diode has only a few mV left to absorb.
xcomp0 gate core_n cap_cmim w=27.0u l=27.0u
xcomp1 gate core_n cap_cmim w=27.0u l=27.0u

* tail capacitor, 2 pF. It halves the frequency's sensitivity to tail current, through which the
* pair's own flicker noise reaches the phase.
xctail0 tail vss cap_cmim w=26u l=26u
xctail1 tail vss cap_cmim w=26u l=26u

* buffer bias leg from the filtered line, 50 uA
xleg_buf ibuf gate vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* tap leg from the diode, 200 uA; the taps have filters of their own
xleg_var ivar diode vdd vdd sg13_lv_pmos w=64u l=1u ng=8

.ends jamtank_tail
