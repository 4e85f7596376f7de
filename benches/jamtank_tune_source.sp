* jamtank_tune_source: 10 kOhm source impedance of the tune line

.subckt jamtank_tune_source in out vss
xrsource in out vss rppd w=1u l=38.5u
.ends jamtank_tune_source
