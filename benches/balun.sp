Lattice balun alone at f0 and 2f0
* ==============================================================================
*  balun.sp  Lattice balun alone at f0 and 2f0
* ==============================================================================
* The collectors are Norton current sources with 100 fF each, and every copy of
* the balun has its own package feed and 50 ohm pad. loss_db is the power
* delivered into colp and coln over the power into the pad. The common-mode
* impedance is the mean collector voltage over the current into each collector.
* dc_drop_mv is taken from the board rail, so it holds the package resistance.

* ------------------------------------------------------------------------------
*  Board rail
* ------------------------------------------------------------------------------
vboard     board 0 {vcc}

* ------------------------------------------------------------------------------
*  Differential drive, quiescent 4 mA a side
* ------------------------------------------------------------------------------
lpkg_d     board    pkg_d   1n
rpkg_d     pkg_d    vcc_d   0.2
xdiff      diff_p   diff_n  diff_out vcc_d 0 rigel_balun
ccol_dp    diff_p   0       100f
ccol_dn    diff_n   0       100f
isink_dp   diff_p   0       dc 4m
isink_dn   diff_n   0       dc 4m
idrive_dp  0        diff_p  dc 0 ac 1
idrive_dn  diff_n   0       dc 0 ac 1
rpad_d     diff_out 0       50

* ------------------------------------------------------------------------------
*  Common-mode drive
* ------------------------------------------------------------------------------
lpkg_c     board    pkg_c   1n
rpkg_c     pkg_c    vcc_c   0.2
xcommon    com_p    com_n   com_out  vcc_c 0 rigel_balun
ccol_cp    com_p    0       100f
ccol_cn    com_n    0       100f
isink_cp   com_p    0       dc 4m
isink_cn   com_n    0       dc 4m
idrive_cp  0        com_p   dc 0 ac 1
idrive_cn  0        com_n   dc 0 ac 1
rpad_c     com_out  0       50

* ------------------------------------------------------------------------------
*  DC feed at 9 mA a side
* ------------------------------------------------------------------------------
lpkg_f     board    pkg_f   1n
rpkg_f     pkg_f    vcc_f   0.2
xfeed      feed_p   feed_n  feed_out vcc_f 0 rigel_balun
ccol_fp    feed_p   0       100f
ccol_fn    feed_n   0       100f
isink_fp   feed_p   0       dc 9m
isink_fn   feed_n   0       dc 9m
rpad_f     feed_out 0       50

* ------------------------------------------------------------------------------
*  Supply node impedance, package and bypass
* ------------------------------------------------------------------------------
lpkg_s     board    pkg_s   1n
rpkg_s     pkg_s    vcc_s   0.2
xsupply    sup_p    sup_n   sup_out  vcc_s 0 rigel_balun
ccol_sp    sup_p    0       100f
ccol_sn    sup_n    0       100f
isink_sp   sup_p    0       dc 4m
isink_sn   sup_n    0       dc 4m
iprobe_s   0        vcc_s   dc 0 ac 1
rpad_s     sup_out  0       50

.control
save board feed_p feed_n diff_p diff_n diff_out com_p com_n vcc_s

* DC drop
op
let drop_p     = v(board) - v(feed_p)
let drop_n     = v(board) - v(feed_n)
let dc_drop_mv = 1e3*drop_p
if drop_n > drop_p
  let dc_drop_mv = 1e3*drop_n
end
print dc_drop_mv

* Fundamental
ac lin 1 2.45g 2.45g
let vp            = v(diff_p)
let vn            = v(diff_n)
let zdiff         = vp - vn
let zdiff_f0_ohm  = real(zdiff)
let zdiff_f0_deg  = real(cph(zdiff)*180/3.14159265358979)
let power_in      = 0.5*real(zdiff)
let power_out     = 0.5*mag(v(diff_out))^2/50
let loss_db       = real(10*log10(power_in/power_out))
let swing_mean    = 0.5*(mag(vp) + mag(vn))
let imbalance_pct = real(100*abs(mag(vp) - mag(vn))/swing_mean)
let zcm_f0_ohm    = real(mag(0.5*(v(com_p) + v(com_n))))
print loss_db zdiff_f0_ohm zdiff_f0_deg zcm_f0_ohm imbalance_pct

* Second harmonic
ac lin 1 4.9g 4.9g
let zcm_2f0_ohm   = real(mag(0.5*(v(com_p) + v(com_n))))
print zcm_2f0_ohm

* Supply resonance
ac dec 100 100meg 10g
let zvcc_peak_ohm = vecmax(mag(v(vcc_s)))
print zvcc_peak_ohm
.endc

.end
