* jamtank_driver: kit standard-cell driver for band code and enables

.subckt jamtank_driver vdd vss in out
xbuf out in vdd vss sg13g2_buf_2
xcwire out vss cparasitic c=10f
.ends jamtank_driver
