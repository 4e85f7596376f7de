jamtank coverage: band edges at vtune 0.2 V and 1.0 V for all eight band codes

.include benches/jamtank_harness.sp
.option klu

vsupply vdd 0 {vdd}
vbias bias_in 0 {vdd}
vsettle settle_in 0 0
vcore core_in 0 {vdd}
vb0 b0_in 0 0
vb1 b1_in 0 0
vb2 b2_in 0 0
vtune_src tune_in 0 0.2

* the loop filter's last capacitor, 20 pF at the pin behind the 10 kOhm source. The varactors draw a common
* current at 2f from vtune, and a bare 10 kOhm would let the pin follow it and raise the frequency.
xhold vtune 0 cap_cmim w=115.5u l=115.5u

* start-up kick, 0.2 pC across the tank
ikick xdut.tankp xdut.tankn pulse(0 2m 0.2n 20p 20p 100p 1)

.control
op
let supply = v(vdd)
set high = "$&supply"
destroy $curplot

setplot new
set table = $curplot
let band = vector(16)
let vtune = vector(16)
let freq_hz = vector(16)
let n = 0

foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4)
  let level0 = bit0 * $high
  let level1 = bit1 * $high
  let level2 = bit2 * $high
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  foreach vt 0.2 1.0
    alter vtune_src dc = $vt
    save v(xdut.tankp) v(xdut.tankn)
    * the print step is a quarter of the largest step, because ngspice takes a hundredth of it as its first
    * step, and from a first step of 0.08 ps the rf-mode bank switches can fail to converge
    * 10 periods from 10 ns, while the tune line still settles through its 10 kOhm by about 0.1 MHz. The
    * record runs to 16 ns, so that 11 rises fit down to about 2.0 GHz, below the lowest band at the crossings.
    tran 2p 16n 0 8p
    let tank = v(xdut.tankp) - v(xdut.tankn)
    meas tran tstart when tank=0 rise=1 from=10n
    meas tran tstop when tank=0 rise=11 from=10n
    let {$table}.band[{$table}.n] = $code
    let {$table}.vtune[{$table}.n] = $vt
    let {$table}.freq_hz[{$table}.n] = 10 / (tstop - tstart)
    let {$table}.n = {$table}.n + 1
    destroy $curplot
  end
  setplot $table
end

setplot $table
set wr_singlescale
set wr_vecnames
wrdata bands.txt vtune freq_hz
.endc
.end
