jamtank phase_noise: leeson estimate at 1 MHz from .noise, .ac and transient amplitude at one band

.include benches/jamtank_harness.sp
.include benches/jamtank_band_code.sp

vsupply vdd 0 {vdd}
vbias bias_in 0 {vdd}
vsettle settle_in 0 0
vcore core_in 0 {vdd}
vtune_src tune_in 0 0.6 ac 0

* KLU for the transients only, because .noise can't use it
.option klu

* start-up kick, 0.2 pC across the tank
ikick xdut.tankp xdut.tankn pulse(0 2m 0.2n 20p 20p 100p 1)

* differential test current for .ac and .noise, open in transients
itest xdut.tankn xdut.tankp dc 0 ac 1

* probe current into the tail node, zero but in the tail sensitivity run
iprobe 0 xdut.xosc.tail dc 0 ac 0

* probe current across one core device, as its own noise flows, zero but in the core sensitivity run
icore xdut.xosc.tail xdut.tankp dc 0

.control
set filetype = ascii
op
let supply = v(vdd)
set high = "$&supply"
destroy all

let point = 0
foreach vt 0.2 0.6 1.0

  option sparse
  * noise at 1 MHz on the varactor controls, at the balanced point; the gate nets carry their
  * extracted names
  alter vtune_src dc = $vt
  foreach node vtune xdut.xosc.xvar_gate0p xdut.xosc.xvar_gate1p xdut.xosc.xvar_gate2p
    noise v($node) vtune_src lin 1 1meg 1meg
    let density = onoise_spectrum
    set vn_$node = "$&density"
    destroy all
  end
  let gate_worst = max(max($vn_xdut.xosc.xvar_gate0p, $vn_xdut.xosc.xvar_gate1p), $vn_xdut.xosc.xvar_gate2p)

  * every device's part of the tail node noise, split into the tail's parts by scripts/tail_noise.py
  let point = point + 1
  set number = "$&point"
  noise v(xdut.xosc.tail) vtune_src lin 1 1meg 1meg 1
  setplot noise1
  write tailnoise_$number
  destroy all

  * tail node impedance, so that its noise voltage becomes the tail noise current
  alter iprobe ac = 1
  ac lin 1 1meg 1meg
  let ztail = mag(v(xdut.xosc.tail))
  set ztail = "$&ztail"
  destroy all
  alter iprobe ac = 0

  * carrier, its neighbours in tune voltage, 150 uA more tail current, and 150 uA across a core device
  option klu
  alter vtune_src dc = $vt
  * the print step is a quarter of the largest step, because ngspice takes a hundredth of it as its first
  * step, and from a first step of 0.08 ps the rf-mode bank switches can fail to converge. Each run
  * measures 10 periods from 10 ns.
  save v(xdut.tankp) v(xdut.tankn)
  tran 2p 15n 0 8p
  let tank = v(xdut.tankp) - v(xdut.tankn)
  meas tran tstart when tank=0 rise=1 from=10n
  meas tran tstop when tank=0 rise=11 from=10n
  meas tran tank_pp pp tank from=tstart to=tstop
  let freq = 10 / (tstop - tstart)
  set f_centre = "$&freq"
  set vpp = "$&tank_pp"
  destroy all

  let vlow = $vt - 0.05
  alter vtune_src dc = $&vlow
  tran 2p 15n 0 8p
  let tank = v(xdut.tankp) - v(xdut.tankn)
  meas tran tstart when tank=0 rise=1 from=10n
  meas tran tstop when tank=0 rise=11 from=10n
  let freq = 10 / (tstop - tstart)
  set f_low = "$&freq"
  destroy all

  let vhigh = $vt + 0.05
  alter vtune_src dc = $&vhigh
  tran 2p 15n 0 8p
  let tank = v(xdut.tankp) - v(xdut.tankn)
  meas tran tstart when tank=0 rise=1 from=10n
  meas tran tstop when tank=0 rise=11 from=10n
  let freq = 10 / (tstop - tstart)
  set f_high = "$&freq"
  destroy all

  alter vtune_src dc = $vt
  alter iprobe dc = 150u
  tran 2p 15n 0 8p
  let tank = v(xdut.tankp) - v(xdut.tankn)
  meas tran tstart when tank=0 rise=1 from=10n
  meas tran tstop when tank=0 rise=11 from=10n
  let freq = 10 / (tstop - tstart)
  set f_tail = "$&freq"
  destroy all
  alter iprobe dc = 0

  alter icore dc = 150u
  tran 2p 15n 0 8p
  let tank = v(xdut.tankp) - v(xdut.tankn)
  meas tran tstart when tank=0 rise=1 from=10n
  meas tran tstop when tank=0 rise=11 from=10n
  let freq = 10 / (tstop - tstart)
  set f_core = "$&freq"
  destroy all
  alter icore dc = 0

  let kvco = -($f_high - $f_low) / 0.1
  let ktail = ($f_tail - $f_centre) / 150u
  let kcore = ($f_core - $f_centre) / 150u

  delete all
  option sparse
  * passive tank with the tail off: conductance and susceptance slope at the carrier
  alter vcore dc = 0
  let fa = $f_centre * 0.995
  let fb = $f_centre * 1.005
  ac lin 3 $&fa $&fb
  let y = 1 / (v(xdut.tankp) - v(xdut.tankn))
  let g = real(y)
  let b = imag(y)
  let rp = 1 / g[1]
  let q = $f_centre * (b[2] - b[0]) / (fb - fa) / (2 * g[1])
  set rp = "$&rp"
  set q = "$&q"
  destroy all
  alter vcore dc = $high

  * input-referred noise current of the running core
  noise v(xdut.tankp, xdut.tankn) itest lin 1 $f_centre $f_centre
  let inoise = inoise_spectrum
  set inoise = "$&inoise"
  destroy all

  set file = leeson_$number
  echo "f0_hz = $f_centre" > $file
  echo "q_loaded = $q" >> $file
  echo "rp_ohm = $rp" >> $file
  echo "vpp_v = $vpp" >> $file
  echo "inoise_a = $inoise" >> $file
  echo "offset_hz = 1e6" >> $file
  echo "fm_tune_gain = $&kvco" >> $file
  echo "fm_tune_density = $vn_vtune" >> $file
  echo "fm_gatebias_gain = $&kvco" >> $file
  echo "fm_gatebias_density = $&gate_worst" >> $file
  echo "tail_impedance_ohm = $ztail" > tail_$number
  echo "tail_gain_hz_per_a = $&ktail" >> tail_$number
  echo "core_gain_hz_per_a = $&kcore" >> tail_$number
end
.endc
.end
