power  Swept tone through the rigel-drive chain
* ==============================================================================
*  power.sp  Swept 2.45 GHz tone: compression, efficiency and stress
* ==============================================================================

.include $ROOT/spice/rigel_drive.spice
.include $ROOT/benches/board.spice
.include $ROOT/build/probes/power.spice

* Available power of the 100 ohm source is amplitude**2 / 200
.param pin_dbm   = -30
.param amplitude = {sqrt(200*1e-3*pwr(10, pin_dbm/10))}

xrun_bias   run_bias   vlogic vlogic 0 sg13g2_buf_2
xrun_output run_output vlogic vlogic 0 sg13g2_buf_2

vsrc_p src_p 0 dc 0 sin(0 {amplitude}  2.45g)
vsrc_n src_n 0 dc 0 sin(0 {-amplitude} 2.45g)
rload  rfout 0 50

xdut rfin_p rfin_n rfout iref run_bias run_output vdd vcc 0 rigel_core

.save v(src_p) v(src_n) v(rfout) v(vdd_board) v(vcc_board) v(vcc) i(vvdd) i(vvcc)
.save v(xdut.colp) v(xdut.coln) v(xdut.drvp) v(xdut.drvn)

* 30 cycles a level, the last 8 of them kept
.control
foreach level -30 -27 -24 -21 -19 -17 -15 -13 -11 -9 -7 -5 -3 -1 1 3
  alterparam pin_dbm = $level
  reset
  tran 2p 12.2449n 8.8n 6p
  write power_{$level}.raw
  destroy all
end
.endc

.end
