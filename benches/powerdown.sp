jamtank powerdown: supply current with bias_en and core_en low, band codes 000 and 111

.include benches/jamtank_harness.sp
.option klu

* No tank noise: its 50 ps breakpoints stopped the passive tank, its rf-mode devices off, with a time
* step of 1e-22 s at slow_cold, with trap and with Gear alike.
.param tank_noise_sigma = 0
.param tank_noise_step = 1u

vsupply vdd 0 {vdd}
vbias bias_in 0 0
vsettle settle_in 0 0
vcore core_in 0 0
vb0 b0_in 0 0
vb1 b1_in 0 0
vb2 b2_in 0 0
vtune_src tune_in 0 0.6

.control
op
let supply = v(vdd)
set high = "$&supply"
destroy $curplot

* idle current from a transient, since a failed operating point would pass silently
save i(vsupply)
tran 0.1n 200n
meas tran i000 avg i(vsupply) from=150n to=200n
set i000 = "$&i000"
destroy $curplot

alter vb0 dc = $high
alter vb1 dc = $high
alter vb2 dc = $high
save i(vsupply)
tran 0.1n 200n
meas tran i111 avg i(vsupply) from=150n to=200n

let ipd000 = -$i000 * 1e6
let ipd111 = -i111 * 1e6
let ipd_ua = max(ipd000, ipd111)
echo "ipd000_ua = $&ipd000"
echo "ipd111_ua = $&ipd111"
echo "ipd_ua = $&ipd_ua"
.endc
.end
