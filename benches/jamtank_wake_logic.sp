* The kit's sg13g2_stdcell.spice and device models come from the including deck.
* Build $ROOT/build/rtl/jamtank_sequencer_cosim.vvp before the run.

.subckt jamtank_wake_logic vdd vss clk_ref rst_n en bias_en settle core_en ready

* input buffers
xbuf_clk clk_ref_buf clk_ref vdd vss sg13g2_buf_1
xbuf_rst rst_n_buf rst_n vdd vss sg13g2_buf_1
xbuf_en en_buf en vdd vss sg13g2_buf_1

* to digital
adc_in [%vd(en_buf vss) %vd(rst_n_buf vss) %vd(clk_ref_buf vss)] [en_d rst_n_d clk_ref_d] wake_adc
.model wake_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* sequencer in Icarus
* The vvp file holds jamtank_sequencer_cosim, whose vectors are taken most
* significant bit first: [en rst_n clk_ref] in, [ready core_en settle bias_en] out.
acosim [en_d rst_n_d clk_ref_d] [ready_d core_en_d settle_d bias_en_d] wake_sequencer
.model wake_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jamtank_sequencer_cosim.vvp"]

* back to analog
adac_out [ready_d core_en_d settle_d bias_en_d] [%vd(ready_bridge vss) %vd(core_en_bridge vss) %vd(settle_bridge vss) %vd(bias_en_bridge vss)] wake_dac
.model wake_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output drivers
xdrv_ready ready ready_bridge vdd vss sg13g2_buf_2
xdrv_core core_en core_en_bridge vdd vss sg13g2_buf_2
xdrv_settle settle settle_bridge vdd vss sg13g2_buf_2
xdrv_bias bias_en bias_en_bridge vdd vss sg13g2_buf_2

.ends jamtank_wake_logic
