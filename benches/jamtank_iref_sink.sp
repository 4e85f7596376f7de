* jamtank_iref_sink: bench nmos mirror that sinks the 50 uA reference

.subckt jamtank_iref_sink vdd vss out
iref vdd ref 50u
xref ref ref vss vss sg13_lv_nmos w=4u l=1u ng=2
xout out ref vss vss sg13_lv_nmos w=4u l=1u ng=2
.ends jamtank_iref_sink
