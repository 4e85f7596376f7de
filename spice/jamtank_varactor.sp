* jamtank_varactor: coupled pmos varactors on staggered taps

.subckt jamtank_varactor vdd vss ivar vtune tankp tankn

* tap string, 50 uA from the tail: 0.6 V and 0.3 V, independent of vdd
xrtap_hi ivar tap_mid vss rppd w=1u l=23.1u
xrtap_lo tap_mid vss vss rppd w=1u l=23.1u

* tap bypass
xcbyp_hi ivar vss cap_cmim w=50u l=50u
xcbyp_mid tap_mid vss cap_cmim w=50u l=50u

* segment on vss, transition near vtune = |vth|. It carries the low end of the span at slow, where
* |vth| is highest, so it is the largest and its 470 fF series cap passes the most swing to its gate.
xcs0p tankp gate0p cap_cmim w=17.7u l=17.7u
xcs0n tankn gate0n cap_cmim w=17.7u l=17.7u
xv0p vtune gate0p vtune vtune sg13_lv_pmos w=32u l=0.5u ng=16
xv0n vtune gate0n vtune vtune sg13_lv_pmos w=32u l=0.5u ng=16
xrg0p vss gate0p vss rppd w=1u l=11.5u
xrg0n vss gate0n vss rppd w=1u l=11.5u

* segment on the middle tap, small because its transition overlaps both others
xcs1p tankp gate1p cap_cmim w=7u l=7u
xcs1n tankn gate1n cap_cmim w=7u l=7u
xv1p vtune gate1p vtune vtune sg13_lv_pmos w=12u l=0.5u ng=6
xv1n vtune gate1n vtune vtune sg13_lv_pmos w=12u l=0.5u ng=6
xrg1p tap_mid gate1p vss rppd w=1u l=11.5u
xrg1n tap_mid gate1n vss rppd w=1u l=11.5u

* segment on the top tap, which holds the slope at 1.0 V at fast
xcs2p tankp gate2p cap_cmim w=10.8u l=10.8u
xcs2n tankn gate2n cap_cmim w=10.8u l=10.8u
xv2p vtune gate2p vtune vtune sg13_lv_pmos w=28u l=0.5u ng=14
xv2n vtune gate2n vtune vtune sg13_lv_pmos w=28u l=0.5u ng=14

* gate bias, 3 kOhm, because its noise sees the whole kvco
xrg2p ivar gate2p vss rppd w=1u l=11.5u
xrg2n ivar gate2n vss rppd w=1u l=11.5u

.ends jamtank_varactor
