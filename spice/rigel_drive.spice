* ==============================================================================
*  rigel_drive.spice  Top level of the rigel-drive macro
* ==============================================================================

* ------------------------------------------------------------------------------
*  Analog chain
* ------------------------------------------------------------------------------
* The bias follower loop is broken at loop_a and loop_b for its bench only.
* The driver's loads take vdd_driver, the rail that the bias cell switches.
.subckt rigel_core rfin_p rfin_n rfout iref run_bias run_output vdd vcc gnd
xbias   iref run_bias vb_in vb_tail vb_out vdd_driver vdd gnd loop loop   rigel_bias
xmatch  rfin_p rfin_n inp inn vb_in gnd                                   rigel_input_match
xdriver inp inn drvp drvn vb_tail vdd_driver gnd                          rigel_driver
xoutput drvp drvn colp coln vb_out run_output vdd gnd                     rigel_output_stage
xbalun  colp coln rfout vcc gnd                                           rigel_balun

* Wire loads between the cells
xwire_inp  inp        gnd cparasitic c=10f
xwire_inn  inn        gnd cparasitic c=10f
xwire_drvp drvp       gnd cparasitic c=15f
xwire_drvn drvn       gnd cparasitic c=15f
xwire_colp colp       gnd cparasitic c=30f
xwire_coln coln       gnd cparasitic c=30f
xwire_bias vb_out     gnd cparasitic c=20f
xwire_rail vdd_driver gnd cparasitic c=30f
.ends rigel_core

* ------------------------------------------------------------------------------
*  Macro
* ------------------------------------------------------------------------------
.subckt rigel_drive rfin_p rfin_n rfout en clk iref ready vdd vcc vlogic gnd
xsequencer en clk run_bias run_output ready vlogic gnd                  rigel_sequencer_cosim
xcore      rfin_p rfin_n rfout iref run_bias run_output vdd vcc gnd    rigel_core
.ends rigel_drive
