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

* differential test current into tankp
itest xdut.tankn xdut.tankp dc 0 ac 1

.control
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
