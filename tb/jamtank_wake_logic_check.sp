jamtank wake-up logic, d_cosim glue around the sequencer

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/jamtank_wake_logic.sp

* The run supplies the corner, its models and vdd (signoff sim with this deck as a bench),
* so the deck sets none of them.

* The kit cells stop with a too small timestep at the default reltol.
.option method=gear reltol=1e-4

* supply and stimulus
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rclk clk_source clk_ref 50
rrst vdd rst_n 50

* A VVP run can't be reused by a second analysis, so the runt case follows
* the wake-up in the same transient. en drops for 3 ns after ready.
ven en_source 0 pwl(0 0 100n 0 100.2n {vdd} 620n {vdd} 620.2n 0 623n 0 623.2n {vdd})
ren en_source en 50

xwake vdd 0 clk_ref rst_n en bias_en settle core_en ready jamtank_wake_logic

* output loads
cbias bias_en 0 20f
csettle settle 0 20f
ccore core_en 0 20f
cready ready 0 20f

.tran 20p 1150n

* wake-up from en
.meas tran en_rise when v(en)={vdd/2} rise=1
.meas tran bias_rise when v(bias_en)={vdd/2} rise=1
.meas tran settle_rise when v(settle)={vdd/2} rise=1
.meas tran settle_fall when v(settle)={vdd/2} fall=1
.meas tran core_rise when v(core_en)={vdd/2} rise=1
.meas tran ready_rise when v(ready)={vdd/2} rise=1
.meas tran bias_ns param='(bias_rise - en_rise) * 1e9'
.meas tran core_ns param='(core_rise - en_rise) * 1e9'
.meas tran settle_fall_ns param='(settle_fall - en_rise) * 1e9'
.meas tran settle_after_bias_ns param='(settle_rise - bias_rise) * 1e9'
.meas tran settle_after_core_ns param='(settle_fall - core_rise) * 1e9'
.meas tran ready_ns param='(ready_rise - en_rise) * 1e9'

* clear by the runt
.meas tran runt_fall when v(en)={vdd/2} fall=1
.meas tran runt_rise when v(en)={vdd/2} rise=2
.meas tran bias_fall when v(bias_en)={vdd/2} fall=1
.meas tran core_fall when v(core_en)={vdd/2} fall=1
.meas tran ready_fall when v(ready)={vdd/2} fall=1
.meas tran runt_ns param='(runt_rise - runt_fall) * 1e9'
.meas tran bias_clear_ns param='(bias_fall - runt_fall) * 1e9'
.meas tran core_clear_ns param='(core_fall - runt_fall) * 1e9'
.meas tran ready_clear_ns param='(ready_fall - runt_fall) * 1e9'

* restart from the synchronizer
.meas tran bias_again when v(bias_en)={vdd/2} rise=2
.meas tran settle_again when v(settle)={vdd/2} rise=2
.meas tran settle_fall_again when v(settle)={vdd/2} fall=2
.meas tran core_again when v(core_en)={vdd/2} rise=2
.meas tran ready_again when v(ready)={vdd/2} rise=2
.meas tran restart_bias_ns param='(bias_again - runt_rise) * 1e9'
.meas tran restart_settle_ns param='(settle_again - runt_rise) * 1e9'
.meas tran restart_core_ns param='(core_again - runt_rise) * 1e9'
.meas tran restart_ready_ns param='(ready_again - runt_rise) * 1e9'
.meas tran restart_bias_to_core_ns param='(core_again - bias_again) * 1e9'
.meas tran restart_core_to_settle_ns param='(settle_fall_again - core_again) * 1e9'
.meas tran restart_core_to_ready_ns param='(ready_again - core_again) * 1e9'

.end
