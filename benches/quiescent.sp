quiescent  Rail power of the awake rigel-drive circuit, no drive
* ==============================================================================
*  quiescent.sp  Quiescent power of both RF rails after wake-up
* ==============================================================================

.include $ROOT/spice/rigel_drive.spice
.include $ROOT/spice/rigel_sequencer_cosim.spice
.include $ROOT/benches/board.spice
.include $ROOT/benches/logic.spice

ven    en_src 0 pwl(0 0 146n 0 147n {vlogic})
vsrc_p src_p  0 0
vsrc_n src_n  0 0
rload  rfout  0 50

xdut rfin_p rfin_n rfout en clk iref ready vdd vcc vlogic 0 rigel_drive

.save v(vdd_board) v(vcc_board) i(vvdd) i(vvcc)

* Taken 1.5 us after en rises
.control
tran 1n 1.75u
let supply = -v(vdd_board)*i(vvdd) - v(vcc_board)*i(vvcc)
let supply_vdd = -v(vdd_board)*i(vvdd)
meas tran supply_w avg supply from=1.646u to=1.746u
meas tran vdd_w avg supply_vdd from=1.646u to=1.746u
let pq_mw = 1e3*supply_w
let pvdd_mw = 1e3*vdd_w
let pvcc_mw = pq_mw - pvdd_mw
print pq_mw pvdd_mw pvcc_mw
.endc

.end
