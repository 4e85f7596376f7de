* jamtank_iref_sink: bench nmos mirror that sinks the 275 uA reference

.subckt jamtank_iref_sink vdd vss out
iref vdd ref 275u
xref ref ref vss vss sg13_lv_nmos w=20u l=1u ng=10
xout drain ref vss vss sg13_lv_nmos w=20u l=1u ng=10

* probe of the sunk current
vsunk out drain 0
.ends jamtank_iref_sink
