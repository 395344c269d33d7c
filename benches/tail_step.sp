tail_step  Drive steps through the output stage's tail-current clamp
* ==============================================================================
*  tail_step.sp  Drive steps through the tail-current clamp
* ==============================================================================

.include $ROOT/spice/rigel_drive.spice
.include $ROOT/benches/board.spice

* Small signal, then far past P1dB, then back near P1dB
.param small = {sqrt(200*1e-3*pwr(10, -20/10))}
.param large = {sqrt(200*1e-3*pwr(10, 3/10))}
.param middle = {sqrt(200*1e-3*pwr(10, -10/10))}

xrun_bias   run_bias   vlogic vlogic 0 sg13g2_buf_2
xrun_output run_output vlogic vlogic 0 sg13g2_buf_2

venv envelope 0 pwl(0 {small} 20n {small} 21n {large} 80n {large} 81n {middle})
bsrc_p src_p 0 v = v(envelope)*sin(6.283185307*2.45e9*time)
bsrc_n src_n 0 v = -v(envelope)*sin(6.283185307*2.45e9*time)
rload  rfout 0 50

xdut rfin_p rfin_n rfout iref run_bias run_output vdd vcc 0 rigel_core

.save v(rfout) v(xdut.xoutput.tail)

.control
tran 2p 140n 0 6p
write tail_step.raw
.endc

.end
