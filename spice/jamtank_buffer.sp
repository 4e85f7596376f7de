* jamtank_buffer: ac-coupled nmos source followers

.subckt jamtank_buffer vdd vss ibuf tankp tankn lop lon

* gate bias from ibuf: sink diode plus 8k, about 0.85 V whatever vdd
xrgb ibuf sinkgate vss rppd w=1u l=30.8u
xsinkref sinkgate sinkgate vss vss sg13_lv_nmos w=4u l=0.5u ng=2

* coupling, about 20 fF against the follower's bootstrapped gate: it passes about 0.6 of the swing and
* keeps the gate within 1.5 V of vss at the largest swing, where the bias is 1.1 V at slow_cold and 1.32 V
xccp tankp gatep cap_cmim w=3.5u l=3.5u
xccn tankn gaten cap_cmim w=3.5u l=3.5u
xrbp ibuf gatep vss rppd w=0.5u l=38u
xrbn ibuf gaten vss rppd w=0.5u l=38u

* followers
xfp vdd gatep lop vss sg13_lv_nmos w=24u l=0.13u ng=8
xfn vdd gaten lon vss sg13_lv_nmos w=24u l=0.13u ng=8

* sinks, 12 reference units for 0.6 mA each
xsp lop sinkgate vss vss sg13_lv_nmos w=48u l=0.5u ng=24
xsn lon sinkgate vss vss sg13_lv_nmos w=48u l=0.5u ng=24

.ends jamtank_buffer
