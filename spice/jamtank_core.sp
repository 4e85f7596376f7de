* jamtank_core: cross-coupled pmos pair

.subckt jamtank_core vdd tail tankp tankn

* sized for start-up at the lowest band and slow corner; l above minimum keeps the excess noise
* factor down (A Wideband Low-Phase-Noise CMOS VCO, section B, VCO core design)
xm1 tankp tankn tail tail sg13_lv_pmos w=192u l=0.2u ng=32
xm2 tankn tankp tail tail sg13_lv_pmos w=192u l=0.2u ng=32

.ends jamtank_core
