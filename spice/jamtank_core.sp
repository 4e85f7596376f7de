* jamtank_core: cross-coupled pmos pair

.subckt jamtank_core vdd tail tankp tankn

* sized for start-up at the lowest band and slow corner; l above minimum keeps the excess noise
* factor down (A Wideband Low-Phase-Noise CMOS VCO, section B, VCO core design). 12 fingers a half,
* where 16 gave more capacitance and rf-mode loss for a start-up margin that was not needed
* each side drawn as two halves, common-centroid m1a m2a m2b m1b, with a shorted dummy at each end
xm1a tankp tankn tail tail sg13_lv_pmos w=72u l=0.2u ng=12 rfmode=1
xm1b tankp tankn tail tail sg13_lv_pmos w=72u l=0.2u ng=12 rfmode=1
xm2a tankn tankp tail tail sg13_lv_pmos w=72u l=0.2u ng=12 rfmode=1
xm2b tankn tankp tail tail sg13_lv_pmos w=72u l=0.2u ng=12 rfmode=1
xdum1 tail tail tail tail sg13_lv_pmos w=12u l=0.2u ng=2
xdum2 tail tail tail tail sg13_lv_pmos w=12u l=0.2u ng=2

.ends jamtank_core
