* jamtank_tank_noise: fixed-sequence differential noise current on the tank

* gaussian in 50 ps steps, white to 10 GHz: sigma = sqrt(4kT / (rp 2 ts)) = 0.6 uA for rp of 500 ohm,
* which gives about kT/C on the tank
.subckt jamtank_tank_noise p n
inoise p n dc 0 trrandom(2 50p 0 0.6u 0)
.ends jamtank_tank_noise
