* jamtank_coil: lumped differential coil, 2 nH a side to the centre tap

.subckt jamtank_coil p n ct

* series loss for q = 10 at 2.4 GHz with the winding capacitance in place
lp p p1 2n
rp p1 ct 2.933
ln n n1 2n
rn n1 ct 2.933

* winding capacitance puts self-resonance near 14 GHz
cp p ct 60f
cn n ct 60f

.ends jamtank_coil
