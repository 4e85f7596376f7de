jamtank band: frequency, kvco, amplitudes and stress over the tune span at one band

.include benches/jamtank_harness.sp
.include benches/jamtank_band_code.sp
.option klu

vsupply vdd 0 {vdd}
vbias bias_in 0 {vdd}
vsettle settle_in 0 0
vcore core_in 0 {vdd}
vtune_src tune_in 0 pwl(0 0.15 1n 0.15)

* The band map is a DC property, so the tune line is also driven through about 80 Ohm here and
* settles within a nanosecond of each step. One transient then walks the whole tune grid.
xtune_fast tune_in vtune 0 rppd w=10u l=3u

* start-up kick, 0.2 pC across the tank
ikick xdut.tankp xdut.tankn pulse(0 2m 0.2n 20p 20p 100p 1)

.control
* 0.15 and 1.05 V lie outside the span, so the slope at both ends can be taken
let first = 0.15
let last = 1.05
let step = 0.05
let count = 1 + floor((last - first) / step + 0.5)
* Each step settles for 3.5 ns and measures 8 periods. The varactor gates follow a tune step through their
* 3 kOhm bias with about 1.3 ns, and this window leaves less than 0.05 MHz of that in a frequency.
let hold = 8n
let settle = 3.5n
let first_window = 10n
let periods = 8

op
let vdsat = @n.xload.xtail.nsg13_lv_nmos[vdss]
set vdsat = "$&vdsat"
destroy $curplot

* tune steps, each settle ahead of its measuring window
setplot new
set table = $curplot
let vtune = vector(count)
let freq_hz = vector(count)
let tank_vpp = vector(count)
let lo_vpp = vector(count)
let pwl = vector(4 * count - 2)
let pwl[0] = 0
let pwl[1] = first
let k = 1
while k < count
  let switch = first_window + k * hold - settle
  let pwl[4 * k - 2] = switch - 500p
  let pwl[4 * k - 1] = first + (k - 1) * step
  let pwl[4 * k] = switch
  let pwl[4 * k + 1] = first + k * step
  let k = k + 1
end
alter @vtune_src[pwl] = pwl
let stop = first_window + count * hold
set stop = "$&stop"

save v(xdut.tankp) v(xdut.tankn) v(xload.gatep) v(xload.gaten) v(xdut.xosc.tail) v(load_tail)
+ v(xdut.xosc.xbank_xu0_drain) v(xdut.xosc.xbank_xu0_source) v(b0) v(vtune) v(vdd)
+ v(xdut.xosc.xvar_gate0p) v(xdut.xosc.xvar_gate0n) v(xdut.xosc.xvar_gate1p) v(xdut.xosc.xvar_gate1n)
+ v(xdut.xosc.xvar_gate2p) v(xdut.xosc.xvar_gate2n) v(xdut.xbuf.gatep) v(xdut.xbuf.gaten) v(lop) v(lon)
* the print step is a quarter of the largest step, because ngspice takes a hundredth of it as its first
* step, and from a first step of 0.08 ps the rf-mode bank switches can fail to converge
tran 2p $stop 0 8p
let tank = v(xdut.tankp) - v(xdut.tankn)
let lo = v(xload.gatep) - v(xload.gaten)

* frequency over the periods of each window
let last_rise = periods + 1
let k = 0
while k < count
  let window = first_window + k * hold
  let {$table}.vtune[k] = first + k * step
  meas tran tstart when tank=0 rise=1 from=$&window
  meas tran tstop when tank=0 rise=$&last_rise from=$&window
  meas tran tank_pp pp tank from=tstart to=tstop
  meas tran lo_pp pp lo from=tstart to=tstop
  let {$table}.freq_hz[k] = periods / (tstop - tstart)
  let {$table}.tank_vpp[k] = tank_pp
  let {$table}.lo_vpp[k] = lo_pp
  let k = k + 1
end

* Terminal pairs of the core pair, the lsb switch, the varactors and the buffer's followers, over every
* window, grouped so that each group's worst is printed too. Nets inside the drawn
* group carry their extracted names, and only the lsb branch is unique enough to keep its names. The
* other six branches are copies of it, on or off as the band code sets, so the lsb sees the off state
* at band 000, where the swing is largest.
let after = first_window
let core_gd = abs(tank)
let core_sd = v(xdut.xosc.tail) - v(xdut.tankp)
let lsb_dg = abs(v(xdut.xosc.xbank_xu0_drain) - v(b0))
let lsb_sg = abs(v(xdut.xosc.xbank_xu0_source) - v(b0))
let lsb_ds = abs(v(xdut.xosc.xbank_xu0_drain) - v(xdut.xosc.xbank_xu0_source))
let lsb_db = abs(v(xdut.xosc.xbank_xu0_drain))
* Each varactor gate against its channel and well, which sit on vtune, and each follower gate against
* its drain on vdd, its source and its bulk on vss.
foreach side p n
  let var0_$side = abs(v(xdut.xosc.xvar_gate0$side) - v(vtune))
  let var1_$side = abs(v(xdut.xosc.xvar_gate1$side) - v(vtune))
  let var2_$side = abs(v(xdut.xosc.xvar_gate2$side) - v(vtune))
  let follower_gb_$side = abs(v(xdut.xbuf.gate$side))
  let follower_gd_$side = abs(v(vdd) - v(xdut.xbuf.gate$side))
  let follower_gs_$side = abs(v(xdut.xbuf.gate$side) - v(lo$side))
end
let stress_core_v = 0
foreach pair core_gd core_sd
  meas tran worst max $pair from=$&after to=$stop
  let stress_core_v = max(stress_core_v, worst)
end
let stress_lsb_v = 0
foreach pair lsb_dg lsb_sg lsb_ds lsb_db
  meas tran worst max $pair from=$&after to=$stop
  let stress_lsb_v = max(stress_lsb_v, worst)
end
let stress_var_v = 0
foreach pair var0_p var0_n var1_p var1_n var2_p var2_n
  meas tran worst max $pair from=$&after to=$stop
  let stress_var_v = max(stress_var_v, worst)
end
let stress_follower_v = 0
foreach pair follower_gb_p follower_gb_n follower_gd_p follower_gd_n
+ follower_gs_p follower_gs_n
  meas tran worst max $pair from=$&after to=$stop
  let stress_follower_v = max(stress_follower_v, worst)
end
let stress_v = max(max(stress_core_v, stress_lsb_v), max(stress_var_v, stress_follower_v))

* prescaler copy tail against its saturation voltage
meas tran load_low min v(load_tail) from=$&after to=$stop
let load_tail_margin_mv = (load_low - $vdsat) * 1000

echo "stress_v = $&stress_v"
echo "stress_core_v = $&stress_core_v"
echo "stress_lsb_v = $&stress_lsb_v"
echo "stress_var_v = $&stress_var_v"
echo "stress_follower_v = $&stress_follower_v"
echo "load_tail_margin_mv = $&load_tail_margin_mv"

setplot $table
let tank_vpp_min = vecmin(tank_vpp) * 1000
let lo_vpp_min = vecmin(lo_vpp) * 1000
set wr_singlescale
set wr_vecnames
wrdata points.txt freq_hz tank_vpp lo_vpp
echo "tank_vpp_min = $&tank_vpp_min"
echo "lo_vpp_min = $&lo_vpp_min"
rusage
.endc
.end
