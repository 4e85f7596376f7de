* oscillator_harness: the drawn oscillator group alone with the lumped coil and its bench parts
* a deck sets the supply vdd and the inputs bias_in, settle_in, core_in, b0_in, b1_in, b2_in and tune_in;
* the group's nets are tankp, tankn, tail-side ibuf at the top level of the deck

.include spice/jamtank_oscillator.sp
.include spice/jamtank_core.sp
.include spice/jamtank_tail.sp
.include spice/jamtank_bank.sp
.include spice/jamtank_varactor.sp
.include spice/jamtank_coil.sp
.include benches/jamtank_iref_sink.sp
.include benches/jamtank_driver.sp
.include benches/jamtank_tune_source.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* bench supply, apart from the group's
vbench_supply vbench 0 {vdd}

xdbias vbench 0 bias_in bias_en jamtank_driver
xdsettle vbench 0 settle_in settle jamtank_driver
xdcore vbench 0 core_in core_en jamtank_driver
xdb0 vbench 0 b0_in b0 jamtank_driver
xdb1 vbench 0 b1_in b1 jamtank_driver
xdb2 vbench 0 b2_in b2 jamtank_driver
xtune tune_in vtune 0 jamtank_tune_source
xsink vbench 0 iref jamtank_iref_sink

xdut vdd 0 iref vtune b0 b1 b2 bias_en settle core_en tankp tankn ibuf jamtank_oscillator
xcoil coilp coiln 0 jamtank_coil

* series resistance of the tank wiring per side, none by default; make rc-check sets the wiring
* script's estimate here to compare it with a resistance extraction. None is a 0 V source and not a
* resistor of 0: ngspice sets such a resistor to 1e-12 Ohm, and its 1e12 S halved the .ac's tank loss
.param wire_r = 0
.if (wire_r == 0)
vwirep coilp tankp 0
vwiren coiln tankn 0
.else
rwirep coilp tankp {wire_r}
rwiren coiln tankn {wire_r}
.endif

* ibuf load: the buffer's input bias path (spice/jamtank_buffer.sp), an rppd into an nmos diode
xrload ibuf ibuf_sink 0 rppd w=1u l=30.8u
xloadref ibuf_sink ibuf_sink 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
