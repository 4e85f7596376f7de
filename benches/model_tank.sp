jamtank model tank: small-signal tank admittance by band code and tune voltage, core off and on

.include benches/jamtank_harness.sp
.include benches/jamtank_band_code.sp
.option klu

vsupply vdd 0 {vdd}
vbias bias_in 0 {vdd}
vsettle settle_in 0 0
vcore core_in 0 0
vtune_src tune_in 0 0.6

itest xdut.tankn xdut.tankp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

op
let supply = v(vdd)
set supply = "$&supply"
destroy $curplot

* every band code at the reference tune voltage, tail off, then on
let code = 0
while code < 8
  alterparam band = $&code
  reset
  alter vcore dc = 0
  ac lin 81 1.9g 2.9g
  let y = 1 / (v(xdut.tankp) - v(xdut.tankn))
  let conductance = real(y)
  let susceptance = imag(y)
  wrdata tank_off_$&code conductance susceptance
  destroy $curplot
  alter vcore dc = $supply
  ac lin 81 1.9g 2.9g
  let y = 1 / (v(xdut.tankp) - v(xdut.tankn))
  let conductance = real(y)
  let susceptance = imag(y)
  wrdata tank_on_$&code conductance susceptance
  destroy $curplot
  let code = code + 1
end

* tune sweep at band 000, tail off
alterparam band = 0
reset
alter vcore dc = 0
let point = 0
while point < 11
  let tune = 0.1 + 0.1 * point
  alter vtune_src dc = $&tune
  ac lin 81 1.9g 2.9g
  let y = 1 / (v(xdut.tankp) - v(xdut.tankn))
  let conductance = real(y)
  let susceptance = imag(y)
  wrdata tune_off_$&point conductance susceptance
  destroy $curplot
  let point = point + 1
end
.endc
.end
