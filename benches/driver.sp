driver  Input match and driver into the output stage
* ==============================================================================
*  driver.sp  Input match and driver into the output stage
* ==============================================================================
* driver_gain_db is the voltage gain from the open-circuit voltage of the
* 100 ohm source to drvp-drvn. Taken from available power, with drvp-drvn
* read across 100 ohm, the same gain would be 6 dB higher.

.include $ROOT/benches/board.spice

* ------------------------------------------------------------------------------
*  Run signals held high through kit buffers
* ------------------------------------------------------------------------------
xrun_bias   run_bias   vlogic vlogic 0 sg13g2_buf_2
xrun_output run_output vlogic vlogic 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
*  Differential source
* ------------------------------------------------------------------------------
.param amplitude = 1m
vsrc_p src_p  0      dc 0 ac 0.5  sin(0 {amplitude}  2.45g)
vsrc_n src_n  0      dc 0 ac -0.5 sin(0 {-amplitude} 2.45g)

* ------------------------------------------------------------------------------
*  Chain from the pins to the pad
* ------------------------------------------------------------------------------
xbias   iref run_bias vb_in vb_tail vb_out vdd_header vdd 0 loop loop rigel_bias
xmatch  rfin_p rfin_n inp inn vb_in 0                                 rigel_input_match
xdriver inp inn drvp drvn vb_tail vdd_driver 0                        rigel_driver
xoutput drvp drvn colp coln vb_out run_output vdd 0                   rigel_output_stage
xbalun  colp coln rfout vcc 0                                         rigel_balun
rpad    rfout 0 50

xwire_inp  inp        0 cparasitic c=10f
xwire_inn  inn        0 cparasitic c=10f
xwire_drvp drvp       0 cparasitic c=15f
xwire_drvn drvn       0 cparasitic c=15f
xwire_colp colp       0 cparasitic c=30f
xwire_coln coln       0 cparasitic c=30f
xwire_bias vb_out     0 cparasitic c=20f
xwire_rail vdd_driver 0 cparasitic c=30f

* Driver supply alone, for its current, after the rail header
vidd_driver vdd_header vdd_driver 0

* ------------------------------------------------------------------------------
*  Small signal, swept tone
* ------------------------------------------------------------------------------
* Each level runs 35 cycles and keeps the last 5. The largest level sits past
* the driver's own 1 dB point at every corner, where the headroom of the pair
* and the tails is read.
.control
save rfin_p rfin_n drvp drvn vdd vdd_header vidd_driver#branch

op
let idd_driver_ma = 1000*i(vidd_driver)
let rail_drop_mv  = 1000*(v(vdd) - v(vdd_header))
print idd_driver_ma rail_drop_mv

ac lin 1 2.45g 2.45g
let vin            = v(rfin_p) - v(rfin_n)
let s11_db         = db(2*vin - 1)
let driver_gain_db = db(v(drvp) - v(drvn))
print s11_db driver_gain_db

save inp inn drvp drvn xdriver.emit_p xdriver.emit_n
foreach level 0.005 0.03 0.05 0.065 0.085 0.11 0.14 0.17 0.2 0.24 0.29
  alterparam amplitude = $level
  reset
  tran 2p 14.2857n 12.2n
  write driver_{$level}.raw
  destroy all
end
.endc

.end
