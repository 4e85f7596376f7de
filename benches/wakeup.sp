jamtank wakeup: enable to ready with the sequencer co-simulated, band 111, vtune 0.6 V

.include benches/jamtank_harness.sp
.option klu
.include benches/jamtank_wake_logic.sp

.param steady_state=0

vsupply vdd 0 {vdd}
vb0 b0_in 0 {vdd}
vb1 b1_in 0 {vdd}
vb2 b2_in 0 {vdd}
vtune_src tune_in 0 0.6

* 32 MHz reference clock and enable, with real edges and source impedance
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rclock clock_source clk_ref 50
vreset reset_source 0 {vdd}
rreset reset_source rst_n 50
venable enable_source 0 pwl(0 0 50n 0 50.2n {vdd})
renable enable_source en 50

* A VVP run can't serve a second analysis, so the steady-state run leaves the sequencer
* out and holds the enables from the operating point, with a kick of 0.2 pC across the tank.
.if (steady_state == 0)
xwake vbench 0 clk_ref rst_n en bias_in settle_in core_in ready jamtank_wake_logic
cready ready 0 20f
.else
vbias bias_in 0 {vdd}
vsettle settle_in 0 0
vcore core_in 0 {vdd}
ikick xdut.tankp xdut.tankn pulse(0 2m 0.2n 20p 20p 100p 1)
.endif

.control
* wake-up from en, at 16 ps steps, since the envelope and not the exact frequency is wanted here. The
* record ends 550 ns after en, 50 ns past the wake-up limit and more than 100 ns past ready at its latest.
save v(xdut.tankp) v(xdut.tankn) v(en) v(settle) v(core_en) v(ready) i(l.xdut.xcoil.lp) i(l.xdut.xcoil.ln)
* the print step is a quarter of the largest step, because ngspice takes a hundredth of it as its first
* step, and from a first step of 0.08 ps the rf-mode bank switches can fail to converge
tran 4p 600n 0 16p
let vdiff = v(xdut.tankp) - v(xdut.tankn)
let icoil = i(l.xdut.xcoil.lp) + i(l.xdut.xcoil.ln)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vdiff en settle core_en ready icoil

* steady state
alterparam steady_state=1
reset
save v(xdut.tankp) v(xdut.tankn) i(l.xdut.xcoil.lp) i(l.xdut.xcoil.ln)
tran 2p 25n 0 8p
let vdiff = v(xdut.tankp) - v(xdut.tankn)
let icoil = i(l.xdut.xcoil.lp) + i(l.xdut.xcoil.ln)
wrdata steady.txt vdiff icoil
.endc
.end
