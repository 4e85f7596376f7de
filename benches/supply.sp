jamtank supply: supply current while oscillating, band 011, vtune 0.6 V

.include benches/jamtank_harness.sp
.option klu

vsupply vdd 0 {vdd}
vbias bias_in 0 {vdd}
vsettle settle_in 0 0
vcore core_in 0 {vdd}
vb0 b0_in 0 {vdd}
vb1 b1_in 0 {vdd}
vb2 b2_in 0 0
vtune_src tune_in 0 0.6

* start-up kick, 0.2 pC across the tank
ikick xdut.tankp xdut.tankn pulse(0 2m 0.2n 20p 20p 100p 1)

.control
save v(xdut.tankp) v(xdut.tankn) i(vsupply)
* the print step is a quarter of the largest step, because ngspice takes a hundredth of it as its first
* step, and from a first step of 0.08 ps the rf-mode bank switches can fail to converge
tran 2p 15n 0 8p
let tank = v(xdut.tankp) - v(xdut.tankn)
meas tran tstart when tank=0 rise=1 from=10n
meas tran tstop when tank=0 rise=11 from=10n
meas tran isupply avg i(vsupply) from=tstart to=tstop
let idd_ma = -isupply * 1000
echo "idd_ma = $&idd_ma"
.endc
.end
