jamtank band edge: frequency of one band code at one tune voltage, as the coverage bench takes it

.include benches/jamtank_harness.sp
.include benches/jamtank_band_code.sp
.option klu

* tune is the tune source's voltage, 0.2 V for a band's top edge and 1.0 V for its bottom edge
.param tune = 0.2

vsupply vdd 0 {vdd}
vbias bias_in 0 {vdd}
vsettle settle_in 0 0
vcore core_in 0 {vdd}
vtune_src tune_in 0 {tune}

* the loop filter's last capacitor, 20 pF at the pin behind the 10 kOhm source, as in the coverage bench
xhold vtune 0 cap_cmim w=115.5u l=115.5u

* start-up kick, 0.2 pC across the tank
ikick xdut.tankp xdut.tankn pulse(0 2m 0.2n 20p 20p 100p 1)

.control
save v(xdut.tankp) v(xdut.tankn)
* the coverage bench's record and window: 10 periods from 10 ns, print step a quarter of the largest step
tran 2p 16n 0 8p
let tank = v(xdut.tankp) - v(xdut.tankn)
meas tran tstart when tank=0 rise=1 from=10n
meas tran tstop when tank=0 rise=11 from=10n
let edge_ghz = 10 / (tstop - tstart) / 1e9
print edge_ghz
.endc
.end
