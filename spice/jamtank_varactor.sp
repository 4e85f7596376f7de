* jamtank_varactor: coupled pmos varactors on staggered, filtered taps

.subckt jamtank_varactor vdd vss ivar settle vtune tankp tankn

* settle inverter
xsip settle_n settle vdd vdd sg13_lv_pmos w=1u l=0.13u
xsin settle_n settle vss vss sg13_lv_nmos w=0.5u l=0.13u

* tap string, 200 uA from the tail: 0.6 V and 0.3 V, independent of vdd
xrtap_hi ivar string_mid vss rppd w=2u l=11.5u
xrtap_lo string_mid vss vss rppd w=2u l=11.5u

* tap filters, 18 kHz, shorted while settle is high so that the taps charge in the bias phase
* drawn as ten straight segments in series: each is l=50.1u plus a tenth of the nine bends' 0.677u
xrf_hi_1 ivar h1 vss rhigh w=0.5u l=50.71u
xrf_hi_2 h1 h2 vss rhigh w=0.5u l=50.71u
xrf_hi_3 h2 h3 vss rhigh w=0.5u l=50.71u
xrf_hi_4 h3 h4 vss rhigh w=0.5u l=50.71u
xrf_hi_5 h4 h5 vss rhigh w=0.5u l=50.71u
xrf_hi_6 h5 h6 vss rhigh w=0.5u l=50.71u
xrf_hi_7 h6 h7 vss rhigh w=0.5u l=50.71u
xrf_hi_8 h7 h8 vss rhigh w=0.5u l=50.71u
xrf_hi_9 h8 h9 vss rhigh w=0.5u l=50.71u
xrf_hi_10 h9 tap_hi vss rhigh w=0.5u l=50.71u
xbyp_hin ivar settle tap_hi vss sg13_lv_nmos w=4u l=0.13u
xbyp_hip ivar settle_n tap_hi vdd sg13_lv_pmos w=4u l=0.13u
xcf_hi0 tap_hi vss cap_cmim w=28u l=28u
xcf_hi1 tap_hi vss cap_cmim w=28u l=28u
xcf_hi2 tap_hi vss cap_cmim w=28u l=28u
xcf_hi3 tap_hi vss cap_cmim w=28u l=28u
xcf_hi4 tap_hi vss cap_cmim w=28u l=28u
* drawn as ten straight segments in series: each is l=50.1u plus a tenth of the nine bends' 0.677u
xrf_mid_1 string_mid m1 vss rhigh w=0.5u l=50.71u
xrf_mid_2 m1 m2 vss rhigh w=0.5u l=50.71u
xrf_mid_3 m2 m3 vss rhigh w=0.5u l=50.71u
xrf_mid_4 m3 m4 vss rhigh w=0.5u l=50.71u
xrf_mid_5 m4 m5 vss rhigh w=0.5u l=50.71u
xrf_mid_6 m5 m6 vss rhigh w=0.5u l=50.71u
xrf_mid_7 m6 m7 vss rhigh w=0.5u l=50.71u
xrf_mid_8 m7 m8 vss rhigh w=0.5u l=50.71u
xrf_mid_9 m8 m9 vss rhigh w=0.5u l=50.71u
xrf_mid_10 m9 tap_mid vss rhigh w=0.5u l=50.71u
xbyp_midn string_mid settle tap_mid vss sg13_lv_nmos w=4u l=0.13u
xbyp_midp string_mid settle_n tap_mid vdd sg13_lv_pmos w=4u l=0.13u
xcf_mid0 tap_mid vss cap_cmim w=28u l=28u
xcf_mid1 tap_mid vss cap_cmim w=28u l=28u
xcf_mid2 tap_mid vss cap_cmim w=28u l=28u
xcf_mid3 tap_mid vss cap_cmim w=28u l=28u
xcf_mid4 tap_mid vss cap_cmim w=28u l=28u

* segment on vss, transition near vtune = |vth|. It carries the low end of the span at slow, where
* |vth| is highest, so it is the largest and its 520 fF series cap passes the most swing to its gate.
* Fingers of about 5 um, where 2 um fingers lost more in the rf-mode substrate network; the three
* segments have 18, where 49 of 2 um gave a KVCO of 175 MHz/V at fast_cold band 000 (doc/design_notes.rst).
xcs0p tankp gate0p cap_cmim w=18.6u l=18.6u
xcs0n tankn gate0n cap_cmim w=18.6u l=18.6u
xv0p vtune gate0p vtune vtune sg13_lv_pmos w=41.6u l=0.5u ng=8 rfmode=1
xv0n vtune gate0n vtune vtune sg13_lv_pmos w=41.6u l=0.5u ng=8 rfmode=1
xrg0p vss gate0p vss rppd w=1u l=11.5u
xrg0n vss gate0n vss rppd w=1u l=11.5u

* segment on the middle tap, small because its transition overlaps both others
xcs1p tankp gate1p cap_cmim w=7.4u l=7.4u
xcs1n tankn gate1n cap_cmim w=7.4u l=7.4u
xv1p vtune gate1p vtune vtune sg13_lv_pmos w=16.5u l=0.5u ng=3 rfmode=1
xv1n vtune gate1n vtune vtune sg13_lv_pmos w=16.5u l=0.5u ng=3 rfmode=1
xrg1p tap_mid gate1p vss rppd w=1u l=11.5u
xrg1n tap_mid gate1n vss rppd w=1u l=11.5u

* segment on the top tap, which holds the slope at 1.0 V at fast
xcs2p tankp gate2p cap_cmim w=11.2u l=11.2u
xcs2n tankn gate2n cap_cmim w=11.2u l=11.2u
xv2p vtune gate2p vtune vtune sg13_lv_pmos w=35.7u l=0.5u ng=7 rfmode=1
xv2n vtune gate2n vtune vtune sg13_lv_pmos w=35.7u l=0.5u ng=7 rfmode=1

* gate bias, 3 kOhm, because its noise sees the whole kvco
xrg2p tap_hi gate2p vss rppd w=1u l=11.5u
xrg2n tap_hi gate2n vss rppd w=1u l=11.5u

.ends jamtank_varactor
