jamtank wakeup: enable to ready with the sequencer co-simulated, band 111, vtune 0.6 V

.include benches/jamtank_harness.sp
.include benches/jamtank_wake_logic.sp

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

* the sequencer drives the enables through the harness drivers
xwake vbench 0 clk_ref rst_n en bias_in core_in ready jamtank_wake_logic
cready ready 0 20f

.control
save v(xdut.tankp) v(xdut.tankn) v(en) v(core_en) v(ready)
tran 8p 700n 0 8p
let vdiff = v(xdut.tankp) - v(xdut.tankn)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vdiff en core_en ready
.endc
.end
