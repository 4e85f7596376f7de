jamtank band: frequency, kvco, amplitudes and stress over the tune span at one band

.include benches/jamtank_harness.sp
.include benches/jamtank_band_code.sp

vsupply vdd 0 {vdd}
vbias bias_in 0 {vdd}
vsettle settle_in 0 0
vcore core_in 0 {vdd}
vtune_src tune_in 0 0.6

* start-up kick, 0.2 pC across the tank
ikick xdut.tankp xdut.tankn pulse(0 2m 0.2n 20p 20p 100p 1)

.control
* 0.15 and 1.05 V lie outside the span, so the slope at both ends can be taken
setplot new
set table = $curplot
let vtune = vector(64)
let freq_hz = vector(64)
let tank_vpp = vector(64)
let lo_vpp = vector(64)
let n = 0
let tank_vpp_min = 1e9
let lo_vpp_min = 1e9
let stress_v = 0
let load_margin_mv = 1e9

foreach vt 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05
  alter vtune_src dc = $vt
  op
  let vdsat = @n.xload.xtail.nsg13_lv_nmos[vdss]
  set vdsat = "$&vdsat"
  destroy $curplot

  save v(xdut.tankp) v(xdut.tankn) v(xload.gatep) v(xload.gaten) v(xdut.xosc.tail) v(load_tail)
  + v(xdut.xosc.xbank.xu0.drain) v(xdut.xosc.xbank.xu0.source) v(b0)
  + v(xdut.xosc.xbank.xu2a.drain) v(xdut.xosc.xbank.xu2a.source) v(b2)
  tran 8p 23n 0 8p

  * frequency over 20 periods after 12 ns of settling
  let tank = v(xdut.tankp) - v(xdut.tankn)
  let lo = v(xload.gatep) - v(xload.gaten)
  meas tran tstart when tank=0 rise=1 from=12n
  meas tran tstop when tank=0 rise=21 from=12n
  meas tran tank_pp pp tank from=12n to=23n
  meas tran lo_pp pp lo from=12n to=23n
  let {$table}.vtune[{$table}.n] = $vt
  let {$table}.freq_hz[{$table}.n] = 20 / (tstop - tstart)
  let {$table}.tank_vpp[{$table}.n] = tank_pp
  let {$table}.lo_vpp[{$table}.n] = lo_pp
  let {$table}.n = {$table}.n + 1
  let {$table}.tank_vpp_min = min({$table}.tank_vpp_min, tank_pp * 1000)
  let {$table}.lo_vpp_min = min({$table}.lo_vpp_min, lo_pp * 1000)

  * terminal pairs of the core pair and of the lsb and msb switches
  let core_gd = vecmax(abs(tank))
  let core_sd = vecmax(v(xdut.xosc.tail) - vecmin(v(xdut.tankp)))
  let lsb_dg = vecmax(abs(v(xdut.xosc.xbank.xu0.drain) - v(b0)))
  let lsb_sg = vecmax(abs(v(xdut.xosc.xbank.xu0.source) - v(b0)))
  let lsb_ds = vecmax(abs(v(xdut.xosc.xbank.xu0.drain) - v(xdut.xosc.xbank.xu0.source)))
  let lsb_db = vecmax(abs(v(xdut.xosc.xbank.xu0.drain)))
  let msb_dg = vecmax(abs(v(xdut.xosc.xbank.xu2a.drain) - v(b2)))
  let msb_sg = vecmax(abs(v(xdut.xosc.xbank.xu2a.source) - v(b2)))
  let msb_ds = vecmax(abs(v(xdut.xosc.xbank.xu2a.drain) - v(xdut.xosc.xbank.xu2a.source)))
  let msb_db = vecmax(abs(v(xdut.xosc.xbank.xu2a.drain)))
  let worst = max(max(max(core_gd, core_sd), max(lsb_dg, lsb_sg)), max(max(lsb_ds, lsb_db), max(max(msb_dg, msb_sg), max(msb_ds, msb_db))))
  let {$table}.stress_v = max({$table}.stress_v, worst)

  * prescaler copy tail against its saturation voltage
  let tail_margin = (vecmin(v(load_tail)) - $vdsat) * 1000
  let {$table}.load_margin_mv = min({$table}.load_margin_mv, tail_margin)
  destroy $curplot
end

setplot $table
let last = n - 1
let vtune = vtune[0,last]
let freq_hz = freq_hz[0,last]
let tank_vpp = tank_vpp[0,last]
let lo_vpp = lo_vpp[0,last]
set wr_singlescale
set wr_vecnames
wrdata points.txt freq_hz tank_vpp lo_vpp
echo "tank_vpp_min = $&tank_vpp_min"
echo "lo_vpp_min = $&lo_vpp_min"
echo "stress_v = $&stress_v"
echo "load_tail_margin_mv = $&load_margin_mv"
rusage
.endc
.end
