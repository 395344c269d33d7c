* ==============================================================================
*  rigel_sequencer_cosim.spice  Sequencer RTL in d_cosim with kit buffers
* ==============================================================================
* The RTL runs in Icarus through d_cosim. Its pins reach the analog world only
* through the kit's transistor-level buffers on vlogic.

.subckt rigel_sequencer_cosim en clk run_bias run_output ready vlogic gnd

* Input buffers
xbuf_en  en_buf  en  vlogic gnd sg13g2_buf_1
xbuf_clk clk_buf clk vlogic gnd sg13g2_buf_1

* One threshold, so that an edge never passes through an unknown state and
* the RTL sees exactly one posedge per clock.
abridge_in [clk_buf en_buf] [clk_d en_d] sequencer_in
.model sequencer_in adc_bridge in_low={max(vlogic/2, 0.1)} in_high={max(vlogic/2, 0.1)}
+ rise_delay=10p fall_delay=10p

* RTL
asequencer [clk_d en_d] [run_bias_d run_output_d ready_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rigel_sequencer.vvp"]

* Output bridge and buffers
abridge_out [run_bias_d run_output_d ready_d] [run_bias_a run_output_a ready_a] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=100p t_fall=100p
xbuf_bias   run_bias   run_bias_a   vlogic gnd sg13g2_buf_2
xbuf_output run_output run_output_a vlogic gnd sg13g2_buf_2
xbuf_ready  ready      ready_a      vlogic gnd sg13g2_buf_2

* Wire loads
xwire_bias   run_bias   gnd cparasitic c=20f
xwire_output run_output gnd cparasitic c=20f

.ends rigel_sequencer_cosim
