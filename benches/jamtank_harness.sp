* jamtank_harness: the macro with its bench drivers, tune source, reference sink and prescaler load
* a deck sets the macro supply vdd and the inputs bias_in, settle_in, core_in, b0_in, b1_in, b2_in and tune_in

.include spice/jamtank.sp
.include spice/jamtank_coil.sp
.include benches/jamtank_prescaler.sp
.include benches/jamtank_iref_sink.sp
.include benches/jamtank_driver.sp
.include benches/jamtank_tune_source.sp
.include benches/jamtank_tank_noise.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* bench supply, apart from the macro's so that supply current is the macro's alone
vbench_supply vbench 0 {vdd}

xdbias vbench 0 bias_in bias_en jamtank_driver
xdsettle vbench 0 settle_in settle jamtank_driver
xdcore vbench 0 core_in core_en jamtank_driver
xdb0 vbench 0 b0_in b0 jamtank_driver
xdb1 vbench 0 b1_in b1 jamtank_driver
xdb2 vbench 0 b2_in b2 jamtank_driver
xtune tune_in vtune 0 jamtank_tune_source
xsink vbench 0 iref jamtank_iref_sink

xdut vdd 0 iref vtune b0 b1 b2 bias_en settle core_en lop lon jamtank
xload vbench 0 lop lon load_tail jamtank_prescaler
xnoise xdut.tankp xdut.tankn jamtank_tank_noise
