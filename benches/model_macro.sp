jamtank model macro: the whole macro under a floating differential sine across its tank, band 000, vtune 0.6 V

.include benches/jamtank_harness.sp
.option klu

vsupply vdd 0 {vdd}
vbias bias_in 0 {vdd}
vsettle settle_in 0 0
vcore core_in 0 {vdd}
vb0 b0_in 0 0
vb1 b1_in 0 0
vb2 b2_in 0 0
vtune_src tune_in 0 0.6

* The tune line is held as in the band deck, through about 80 Ohm, because a bare 10 kOhm line lets the
* pin follow the varactors' common current at twice the frequency, which raises the frequency.
xtune_fast tune_in vtune 0 rppd w=10u l=3u

* floating, so that the coil's centre tap sets the tank's common mode as in the running oscillator
vdrive xdut.tankp xdut.tankn dc 0 sin(0 0.6 2.45g)

.control
set wr_singlescale
set wr_vecnames
let frequency = 2.45e9
let periods = 16
let stop = periods / frequency
set stop = "$&stop"
let wave = vector(3)
let wave[2] = frequency

* differential peak-to-peak amplitudes 1.2 to 2.8 V
let index = 0
while index < 5
  let wave[1] = (1.2 + 0.4 * index) / 2
  alter @vdrive[sin] = wave
  tran 4p $stop 0 4p
  wrdata macro_$&index v(xdut.tankp) v(xdut.tankn) i(vdrive)
  destroy $curplot
  let index = index + 1
end
.endc
.end
