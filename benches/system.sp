system  Whole rigel-drive circuit waking with a -20 dBm tone
* ==============================================================================
*  system.sp  Wake-up and gain of the whole circuit
* ==============================================================================

.include $ROOT/spice/rigel_drive.spice
.include $ROOT/spice/rigel_sequencer_cosim.spice
.include $ROOT/benches/board.spice
.include $ROOT/benches/logic.spice

* -20 dBm available from the 100 ohm source
.param amplitude = {sqrt(200*1e-3*pwr(10, -20/10))}

* en crosses mid-swing 1 ns after a clock edge, the worst phase
ven    en_src 0 pwl(0 0 146n 0 147n {vlogic})
vsrc_p src_p  0 dc 0 sin(0 {amplitude}  2.45g)
vsrc_n src_n  0 dc 0 sin(0 {-amplitude} 2.45g)
rload  rfout  0 50

xdut rfin_p rfin_n rfout en clk iref ready vdd vcc vlogic 0 rigel_drive

.save v(src_p) v(src_n) v(rfout) v(en) v(vlogic)

* Trapezoidal integration and 1 Tohm from every node to ground. With gear
* alone, or with a 20 ps step, the run on the extracted core stopped with a
* time step too small in the follower as its header closed.
.option rshunt=1e12 method=trap

.control
tran 5p 1.25u 0 40p
write system.raw
.endc

.end
