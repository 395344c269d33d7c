powerdown  Rail current of the rigel-drive circuit with en low
* ==============================================================================
*  powerdown.sp  Power-down current of both RF rails, clock running
* ==============================================================================

.include $ROOT/spice/rigel_drive.spice
.include $ROOT/spice/rigel_sequencer_cosim.spice
.include $ROOT/benches/board.spice
.include $ROOT/benches/logic.spice

ven    en_src 0 0
vsrc_p src_p  0 0
vsrc_n src_n  0 0
rload  rfout  0 50

xdut rfin_p rfin_n rfout en clk iref ready vdd vcc vlogic 0 rigel_drive

.save i(vvdd) i(vvcc)

* Averaged over whole clock periods once the start has settled
.control
tran 1n 1.0u
let rails = -i(vvdd) - i(vvcc)
meas tran rails_a avg rails from=0.375u to=1.0u
let idd_ua = 1e6*rails_a
print idd_ua
.endc

.end
