* jamtank_tank_noise: fixed-sequence differential noise current on the tank

* gaussian in 50 ps steps, white to 10 GHz: sigma = sqrt(4kT / (rp 2 ts)) = 0.6 uA for rp of 500 ohm,
* which gives about kT/C on the tank. A deck that needs no oscillation may set both parameters again.
.param tank_noise_sigma = 0.6u
.param tank_noise_step = 50p
.subckt jamtank_tank_noise p n
inoise p n dc 0 trrandom(2 {tank_noise_step} 0 {tank_noise_sigma} 0)
.ends jamtank_tank_noise
