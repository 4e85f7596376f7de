jamtank startup: small-signal negative conductance of the core over tank loss, band 111 at vtune 1.0 V

.include benches/jamtank_harness.sp
.option klu

vsupply vdd 0 {vdd}
vbias bias_in 0 {vdd}
vsettle settle_in 0 0
vcore core_in 0 {vdd}
vb0 b0_in 0 {vdd}
vb1 b1_in 0 {vdd}
vb2 b2_in 0 {vdd}
vtune_src tune_in 0 1.0

* mirror ratio of the schematic: four tail quarters over the reference diode
.csparam tail_ratio = 15.2

* differential test current into tankp
itest xdut.tankn xdut.tankp dc 0 ac 1

.control
op
let supply = v(vdd)
set high = "$&supply"
let idd = -i(vsupply)
set idd_on = "$&idd"
let iref = i(v.xsink.vsunk)
set iref = "$&iref"
let tail_vsd_mv = (v(xdut.xosc.xtail_tailsource) - v(xdut.xosc.tail)) * 1000
echo "tail_vsd_mv = $&tail_vsd_mv"

* varactor taps and the buffer's two sinks, which share the reference with the tail
let tap_hi_v = v(xdut.xosc.xvar_tap_hi)
let tap_mid_v = v(xdut.xosc.xvar_tap_mid)
let buffer_ma = (@n.xdut.xbuf.xsp.nsg13_lv_nmos[ids] + @n.xdut.xbuf.xsn.nsg13_lv_nmos[ids]) * 1000
echo "tap_hi_v = $&tap_hi_v"
echo "tap_mid_v = $&tap_mid_v"
echo "buffer_ma = $&buffer_ma"
destroy $curplot

* tail current: the supply current that core_en adds, against the mirror ratio times the sunk reference.
* The balanced point has the highest tail node, so the least room for the tail, of the whole cycle.
alter vcore dc = 0
op
let tail_current = $idd_on + i(vsupply)
let tail_ma = tail_current * 1000
let tail_current_error_pct = 100 * (tail_current / (tail_ratio * $iref) - 1)
echo "tail_ma = $&tail_ma"
echo "tail_current_error_pct = $&tail_current_error_pct"
destroy $curplot
alter vcore dc = $high

* small-signal resonance of every band at vtune 0.6 V, for the bank's steps
setplot new
set table = $curplot
let resonance = vector(8)
alter vtune_src dc = 0.6
foreach code 0 1 2 3 4 5 6 7
  let level0 = ($code - 2 * floor($code / 2)) * $high
  let level1 = (floor($code / 2) - 2 * floor($code / 4)) * $high
  let level2 = floor($code / 4) * $high
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  ac lin 221 1.9g 3.0g
  let y = 1 / (v(xdut.tankp) - v(xdut.tankn))
  let susceptance = imag(y)
  meas ac fband when susceptance=0
  let {$table}.resonance[$code] = fband
  destroy $curplot
  setplot $table
end

* steps between adjacent codes over their mean, positive while the frequency falls with the code
let steps = resonance[0, 6] - resonance[1, 7]
let band_step_ratio = vecmin(steps) / mean(steps)
let band_step_min_mhz = vecmin(steps) / 1e6
echo "band_step_ratio = $&band_step_ratio"
echo "band_step_min_mhz = $&band_step_min_mhz"
alter vb0 dc = $high
alter vb1 dc = $high
alter vb2 dc = $high
alter vtune_src dc = 1.0
destroy $table

* core running: resonance and net conductance at the balanced point
ac lin 401 1.9g 2.7g
let y = 1 / (v(xdut.tankp) - v(xdut.tankn))
let conductance = real(y)
let susceptance = imag(y)
meas ac fres when susceptance=0
meas ac g_on find conductance at=fres
set fres = "$&fres"
set g_on = "$&g_on"
destroy $curplot

* tail off: the loss of everything but the core at the same frequency
alter vcore dc = 0
ac lin 401 1.9g 2.7g
let y = 1 / (v(xdut.tankp) - v(xdut.tankn))
let conductance = real(y)
meas ac g_off find conductance at=$fres
let margin = ($&g_off - $g_on) / $&g_off
let fres_ghz = $fres / 1e9
echo "margin = $&margin"
echo "fres_ghz = $&fres_ghz"
let loss_ms = $&g_off * 1000
echo "tank_loss_ms = $&loss_ms"
.endc
.end
