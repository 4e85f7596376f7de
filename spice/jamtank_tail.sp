* jamtank_tail: pmos tail mirror, power-down and bias legs

.subckt jamtank_tail vdd vss iref bias_en core_en tail ibuf ivar

* enable inverters
xbip bias_n bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xbin bias_n bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xcip core_n core_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xcin core_n core_en vss vss sg13_lv_nmos w=0.5u l=0.13u

* reference diode, 50 uA from the bench sink
xref gate gate vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2

* the iref path is opened in power-down, so the bench sink draws nothing through the macro
xrefsw gate bias_en iref vss sg13_lv_nmos w=4u l=0.13u ng=2
xrefup gate bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u

* tail gate switch, pulled to vdd while core_en is low
xtgn gate core_en tgate vss sg13_lv_nmos w=2u l=0.13u
xtgp gate core_n tgate vdd sg13_lv_pmos w=4u l=0.13u
xtgup tgate core_en vdd vdd sg13_lv_pmos w=2u l=0.13u

* core tail, 60 reference units for 3.0 mA
xtail tail tgate vdd vdd sg13_lv_pmos w=600u l=0.3u ng=120

* bias legs, one reference unit each (50 uA)
xleg_buf ibuf gate vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2
xleg_var ivar gate vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2

.ends jamtank_tail
