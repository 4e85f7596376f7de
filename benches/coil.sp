jamtank coil: differential inductance, q and self-resonance of the lumped coil

.include spice/jamtank_coil.sp

xcoil p n 0 jamtank_coil
itest n p dc 0 ac 1

.control
ac lin 1 2.4g 2.4g
let z = v(p) - v(n)
let l_nh = imag(z) / (2 * pi * 2.4e9) * 1e9
let q = imag(z) / real(z)
echo "l_nh = $&l_nh"
echo "q = $&q"
destroy all

ac dec 200 1g 30g
let z = v(p) - v(n)
let reactance = imag(z)
meas ac fsr when reactance=0 cross=1
let srf_ghz = fsr / 1e9
echo "srf_ghz = $&srf_ghz"
.endc
.end
