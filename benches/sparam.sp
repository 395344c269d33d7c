sparam  S-parameters and stability of the rigel-drive chain
* ==============================================================================
*  sparam.sp  S-parameters and stability of the analog chain
* ==============================================================================

.include $ROOT/spice/rigel_drive.spice
.include $ROOT/benches/board.spice

* Run signals held high by the sequencer's output buffers
xrun_bias   run_bias   vlogic vlogic 0 sg13g2_buf_2
xrun_output run_output vlogic vlogic 0 sg13g2_buf_2

* Ports
vsrc_p   src_p   0 dc 0 ac 1
vsrc_n   src_n   0 dc 0 ac 1 180
vsrc_out src_out 0 dc 0 ac 0
rload    src_out rfout 50

xdut rfin_p rfin_n rfout iref run_bias run_output vdd vcc 0 rigel_core

.save v(src_p) v(src_n) v(rfin_p) v(rfin_n) v(rfout) v(src_out)

.control
ac dec 40 100meg 20g
write sparam_fwd.raw v(src_p) v(src_n) v(rfin_p) v(rfin_n) v(rfout) v(src_out)
alter vsrc_p acmag = 0
alter vsrc_n acmag = 0
alter vsrc_out acmag = 1
ac dec 40 100meg 20g
write sparam_rev.raw v(src_p) v(src_n) v(rfin_p) v(rfin_n) v(rfout) v(src_out)
.endc

.end
