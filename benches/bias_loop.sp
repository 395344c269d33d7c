rigel bias follower loop gain
* ==============================================================================
*  bias_loop.sp  Loop gain of the bias follower loop
* ==============================================================================
* Tian's method: a series voltage injection between loop_a and loop_b and a
* current injection into loop_b, combined into the loop gain of both runs.

.include sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
*  Supplies through the package
* ------------------------------------------------------------------------------
vdd_board  vdd_b   0       {vdd}
rdd_pkg    vdd_b   vdd_l   0.2
ldd_pkg    vdd_l   vdd     1n
cdd_chip   vdd     vdd_r   30p
rdd_chip   vdd_r   0       1

vcc_board  vcc_b   0       {vcc}
rcc_pkg    vcc_b   vcc_l   0.2
lcc_pkg    vcc_l   vcc     1n
ccc_chip   vcc     vcc_r   30p
rcc_chip   vcc_r   0       1

vlg_board  vlogic  0       {vlogic}

* ------------------------------------------------------------------------------
*  Run signals held high through kit buffers
* ------------------------------------------------------------------------------
xbuf_bias   run_bias    vlogic  vlogic  0  sg13g2_buf_2
xbuf_output run_output  vlogic  vlogic  0  sg13g2_buf_2

* ------------------------------------------------------------------------------
*  Reference current
* ------------------------------------------------------------------------------
iref_src   0       iref    100u
rref_src   iref    0       1meg
cref_src   iref    0       0.5p

* ------------------------------------------------------------------------------
*  Bias cell and injection
* ------------------------------------------------------------------------------
xbias  iref run_bias vb_in vb_tail vb_out vdd 0 loop_a loop_b  rigel_bias

vinj   loop_b  loop_a  dc 0 ac 1
iinj   0       loop_b  dc 0 ac 0

* ------------------------------------------------------------------------------
*  Output stage on vb_out
* ------------------------------------------------------------------------------
xout   drvp drvn colp coln vb_out run_output vdd 0  rigel_output_stage

xcoil  colp  coln  vcc  0  rigel_inductor_ct  l=3.9n  k=0.4
rload  colp  coln  72
ctune  colp  coln  0.9p

* ------------------------------------------------------------------------------
*  Driver stand-in on vb_tail and vb_in
* ------------------------------------------------------------------------------
* Degenerated pair on split tails of 8 units each, fed from vb_in through base
* feeds, with its loads on vdd driving the output stage.
xfeed_p   vb_in    base_p   0  rppd  w=0.5e-6  l=8e-6   m=1  b=0
xfeed_n   vb_in    base_n   0  rppd  w=0.5e-6  l=8e-6   m=1  b=0
xpair_p   drvp     base_p   emit_p  0  npn13G2  Nx=4
xpair_n   drvn     base_n   emit_n  0  npn13G2  Nx=4
xtail_p   emit_p   vb_tail  0       0  npn13G2  Nx=8
xtail_n   emit_n   vb_tail  0       0  npn13G2  Nx=8
xdegen    emit_p   emit_n   0  rppd  w=2e-6    l=1.2e-6  m=1  b=0
xload_p   vdd      drvp     0  rppd  w=1e-6    l=1.5e-6  m=1  b=0
xload_n   vdd      drvn     0  rppd  w=1e-6    l=1.5e-6  m=1  b=0

* ------------------------------------------------------------------------------
*  Loop gain
* ------------------------------------------------------------------------------
.control
save loop_a loop_b vinj#branch
op
ac dec 20 1k 20g
let v_return = v(loop_a)
let v_drive  = v(loop_b)

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 20g
let i_return = i(vinj)

let t_voltage = -ac1.v_return/ac1.v_drive
let t_current = i_return/(1 - i_return)
let loop      = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let loop_db   = db(loop)
let loop_deg  = 180*cph(loop)/pi

meas ac unity_hz   when loop_db=0
meas ac phase_deg  find loop_deg at=unity_hz
meas ac dc_db      find loop_db at=1k
let phase_margin_deg = 180 + phase_deg
let unity_gain_mhz   = unity_hz/1e6
let dc_loop_gain_db  = dc_db
print phase_margin_deg unity_gain_mhz dc_loop_gain_db
.endc

.end
