jamtank pn_budget: tank noise by source at the carrier, and the tank's resonance with the tail off

.include benches/jamtank_harness.sp
.include benches/jamtank_band_code.sp

.param vt = 0.6

vsupply vdd 0 {vdd}
vbias bias_in 0 {vdd}
vsettle settle_in 0 0
vcore core_in 0 {vdd}
vtune_src tune_in 0 {vt} ac 0

* KLU for the transient only, because .noise can't use it
.option klu

* start-up kick, 0.2 pC across the tank
ikick xdut.tankp xdut.tankn pulse(0 2m 0.2n 20p 20p 100p 1)

* differential test current for .ac and .noise, open in the transient
itest xdut.tankn xdut.tankp dc 0 ac 1

.control
set filetype = ascii

* carrier, measured exactly as in the phase-noise bench so that .noise runs at its frequency
option klu
save v(xdut.tankp) v(xdut.tankn)
tran 2p 15n 0 8p
let tank = v(xdut.tankp) - v(xdut.tankn)
meas tran tstart when tank=0 rise=1 from=10n
meas tran tstop when tank=0 rise=11 from=10n
let freq = 10 / (tstop - tstart)
set f_centre = "$&freq"
destroy all
delete all

* every source's part of the noise across the tank of the running core
option sparse
noise v(xdut.tankp, xdut.tankn) itest lin 1 $f_centre $f_centre 1
setplot noise1
write tanknoise.raw
let inoise = inoise_spectrum
set inoise = "$&inoise"
destroy all

* resonance with the tail off, from a coarse sweep and a fine one around the zero of Im(Y)
alter vcore dc = 0
let fa = $f_centre * 0.9
let fb = $f_centre * 1.1
ac lin 81 $&fa $&fb
let b = imag(1 / (v(xdut.tankp) - v(xdut.tankn)))
meas ac f_coarse when b=0 cross=1
let fa = f_coarse * 0.998
let fb = f_coarse * 1.002
destroy all
ac lin 21 $&fa $&fb
let b = imag(1 / (v(xdut.tankp) - v(xdut.tankn)))
meas ac f_res when b=0 cross=1
set f_res = "$&f_res"
destroy all

ac lin 1 $f_res $f_res
let y = 1 / (v(xdut.tankp) - v(xdut.tankn))
let g = real(y)
set g = "$&g"
destroy all

echo "f0_hz = $f_centre" > resonance.txt
echo "inoise_a = $inoise" >> resonance.txt
echo "f_res_hz = $f_res" >> resonance.txt
echo "g_tank_s = $g" >> resonance.txt
.endc
.end
