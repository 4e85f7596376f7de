jamtank transient from power-up, band 011, vtune 0.6 V through 10 kOhm

.include benches/jamtank_harness.sp
.option klu

* supply ramp, then the wake-up order: bias with its filters bypassed, core, filters quiet
vsupply vdd 0 pwl(0 0 5n {vdd})
vbias bias_in 0 pwl(0 0 8n 0 8.1n {vdd})
vsettle settle_in 0 pwl(0 0 8n 0 8.1n {vdd} 320n {vdd} 320.1n 0)
vcore core_in 0 pwl(0 0 258n 0 258.1n {vdd})
vb0 b0_in 0 pwl(0 0 5n {vdd})
vb1 b1_in 0 pwl(0 0 5n {vdd})
vb2 b2_in 0 0
vtune_src tune_in 0 0.6

.control
save v(xdut.tankp) v(xdut.tankn) v(xload.gatep) v(xload.gaten)
* the print step is a quarter of the largest step, because ngspice takes a hundredth of it as its first
* step, and from a first step of 0.08 ps the rf-mode bank switches can fail to converge
tran 2p 360n 0 8p

* last 20 periods
let tank = v(xdut.tankp) - v(xdut.tankn)
let lo = v(xload.gatep) - v(xload.gaten)
meas tran tstart when tank=0 rise=1 from=340n
meas tran tstop when tank=0 rise=21 from=340n
meas tran tank_pp pp tank from=tstart to=tstop
meas tran lo_pp pp lo from=tstart to=tstop
let tank_vpp = tank_pp * 1000
let lo_vpp = lo_pp * 1000
let freq_ghz = 20 / (tstop - tstart) / 1e9
echo "tank_vpp = $&tank_vpp"
echo "lo_vpp = $&lo_vpp"
echo "freq_ghz = $&freq_ghz"
.endc
.end
