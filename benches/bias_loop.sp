rigel bias follower loop gain
* ==============================================================================
*  bias_loop.sp  Loop gain of the bias follower loop
* ==============================================================================
* Tian's method: a series voltage injection between loop_a and loop_b and a
* current injection into loop_b, combined into the loop gain of both runs.

.include $ROOT/benches/board.spice

* Run signals held high by the sequencer's output buffers
xrun_bias   run_bias   vlogic vlogic 0 sg13g2_buf_2
xrun_output run_output vlogic vlogic 0 sg13g2_buf_2

* No drive, so the chain only loads the bias outputs
vsrc_p src_p 0 0
vsrc_n src_n 0 0
rload  rfout 0 50

* ------------------------------------------------------------------------------
*  Bias cell with the injection, and the chain it feeds
* ------------------------------------------------------------------------------
xbias   iref run_bias vb_in vb_tail vb_out vdd_driver vdd 0 loop_a loop_b rigel_bias
xmatch  rfin_p rfin_n inp inn vb_in 0                                     rigel_input_match
xdriver inp inn drvp drvn vb_tail vdd_driver 0                            rigel_driver
xoutput drvp drvn colp coln vb_out run_output vdd 0                       rigel_output_stage
xbalun  colp coln rfout vcc 0                                             rigel_balun

vinj    loop_b loop_a dc 0 ac 1
iinj    0      loop_b dc 0 ac 0

* ------------------------------------------------------------------------------
*  Loop gain
* ------------------------------------------------------------------------------
.control
save loop_a loop_b vinj#branch
op
ac dec 20 1k 20g
let v_return = v(loop_a)
let v_drive  = v(loop_b)

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 20g
let i_return = i(vinj)

let t_voltage = -ac1.v_return/ac1.v_drive
let t_current = i_return/(1 - i_return)
let loop      = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let loop_db   = db(loop)
let loop_deg  = 180*cph(loop)/pi

meas ac unity_hz   when loop_db=0
meas ac phase_deg  find loop_deg at=unity_hz
meas ac dc_db      find loop_db at=1k
let phase_margin_deg = 180 + phase_deg
let unity_gain_mhz   = unity_hz/1e6
let dc_loop_gain_db  = dc_db
print phase_margin_deg unity_gain_mhz dc_loop_gain_db
.endc

.end
