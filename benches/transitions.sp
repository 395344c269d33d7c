transitions  Power-down, hold and release of rigel-drive at full drive
* ==============================================================================
*  transitions.sp  Collector stress through power-down, hold and release
* ==============================================================================

.include $ROOT/spice/rigel_drive.spice
.include $ROOT/spice/rigel_sequencer_cosim.spice
.include $ROOT/benches/board.spice
.include $ROOT/benches/logic.spice
.include $ROOT/build/probes/transitions.spice

* Drive at the typical corner's P1dB input level
.param pin_dbm   = -9
.param amplitude = {sqrt(200*1e-3*pwr(10, pin_dbm/10))}

* ------------------------------------------------------------------------------
*  Timeline
* ------------------------------------------------------------------------------
* Each wake starts 0.6 ns after a clock edge, so run_output follows 562 ns
* later. The tone is on from 7 ns after run_output. en falls at a quarter
* period further into the RF cycle each time, then glitches low for 20 ns.
.param period = {1/2.45g}
.param fall0  = {floor(760n/period + 0.5)*period}
.param fall1  = {floor(1510n/period + 0.5)*period + period/4}
.param fall2  = {floor(2260n/period + 0.5)*period + period/2}
.param fall3  = {floor(3010n/period + 0.5)*period + 3*period/4}
.param glitch = {floor(3760n/period + 0.5)*period}

ven en_src 0 pwl(0 0 146n 0 146.2n {vlogic} {fall0} {vlogic} {fall0+0.2n} 0
+ 896n 0 896.2n {vlogic} {fall1} {vlogic} {fall1+0.2n} 0
+ 1646n 0 1646.2n {vlogic} {fall2} {vlogic} {fall2+0.2n} 0
+ 2396n 0 2396.2n {vlogic} {fall3} {vlogic} {fall3+0.2n} 0
+ 3146n 0 3146.2n {vlogic} {glitch} {vlogic} {glitch+0.2n} 0 {glitch+20n} 0 {glitch+20.2n} {vlogic})

venv envelope 0 pwl(0 0 715n 0 735n 1 800n 1 820n 0
+ 1465n 0 1485n 1 1550n 1 1570n 0
+ 2215n 0 2235n 1 2300n 1 2320n 0
+ 2965n 0 2985n 1 3050n 1 3070n 0
+ 3715n 0 3735n 1)

bsrc_p src_p 0 v = { amplitude}*v(envelope)*sin(6.283185307*2.45e9*time)
bsrc_n src_n 0 v = {-amplitude}*v(envelope)*sin(6.283185307*2.45e9*time)
rload  rfout 0 50

xdut rfin_p rfin_n rfout en clk iref ready vdd vcc vlogic 0 rigel_drive

* Convergence aids: the step is capped at 50 ps and every node sees 1 Tohm to
* ground. Without them the slow_cold run stopped with a time step too small in
* the follower as its header closed during a wake.
.option rshunt=1e12

.control
tran 0.1n 4.4u 0 0.05n
write transitions.raw
.endc

.end
