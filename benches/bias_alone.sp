bias_alone  Outputs of the bias block alone
* ==============================================================================
*  bias_alone.sp  Outputs of the bias block alone
* ==============================================================================
* vb_out feeds a diode-connected npn13G2 of Nx = 3 as the output stage's
* mirror does, vb_tail the driver's six Nx = 10 tails, and vdd_driver a
* 250 ohm load for the driver's 6 mA. run_bias rises with a 1 ns edge at 20 ns.

vvdd   vdd      0 {vdd}
vcol   col      0 1.0
iiref  0        iref 100u
riref  iref     0 1meg
ciref  iref     0 0.5p
vrun   run      0 pwl(0 0 20n 0 21n {vlogic})
rrun   run      run_bias 50
vsense vb_out   diode 0
xdiode diode    diode 0 0 npn13G2 Nx=3
xt1    col vb_tail 0 0 npn13G2 Nx=10
xt2    col vb_tail 0 0 npn13G2 Nx=10
xt3    col vb_tail 0 0 npn13G2 Nx=10
xt4    col vb_tail 0 0 npn13G2 Nx=10
xt5    col vb_tail 0 0 npn13G2 Nx=10
xt6    col vb_tail 0 0 npn13G2 Nx=10
rin    vb_in    0 100k
rrail  vdd_driver 0 250

xdut iref run_bias vb_in vb_tail vb_out vdd_driver vdd 0 loop loop rigel_bias

.control
tran 1n 1u
meas tran out_a avg i(vsense) from=0.9u to=1u
meas tran rail_v avg v(vdd_driver) from=0.9u to=1u
meas tran tail_a avg i(vcol) from=0.9u to=1u
meas tran supply_v avg v(vdd) from=0.9u to=1u
let vb_out_ua = 1e6*out_a
let tail_ma = -1e3*tail_a
let rail_drop_mv = 1e3*(supply_v - rail_v)
print vb_out_ua tail_ma rail_drop_mv
.endc

.end
