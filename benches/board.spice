* ==============================================================================
*  board.spice  Board supplies, package and reference current
* ==============================================================================

* Package model from the board's decoupling
vvdd     vdd_board 0       {vdd}
rpkg_vdd vdd_board vdd_pkg 0.2
lpkg_vdd vdd_pkg   vdd     1n
vvcc     vcc_board 0       {vcc}
rpkg_vcc vcc_board vcc_pkg 0.2
lpkg_vcc vcc_pkg   vcc     1n
vvlogic  vlogic    0       {vlogic}

* Reference current with its pin compliance load
iiref 0    iref 100u
riref iref 0    1meg
ciref iref 0    0.5p

* Differential RF source, 50 ohm a side
rsrc_p src_p rfin_p 50
rsrc_n src_n rfin_n 50
