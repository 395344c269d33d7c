output_alone  Idle current of the output stage alone
* ==============================================================================
*  output_alone.sp  Idle current of the output stage alone
* ==============================================================================
* vb_out carries the bias cell's typical 0.49 mA, the driver's outputs sit at
* vdd through its 125 ohm loads, and each collector is fed through 10 nH.

vvdd   vdd    0 {vdd}
vvcc   vcc    0 {vcc}
vrun   run    0 {vlogic}
rrun   run    run_output 50
ivb    0      vb_out 0.49m
rdrvp  vdd    drvp 125
rdrvn  vdd    drvn 125
lcolp  vcc    colp 10n
lcoln  vcc    coln 10n

xdut drvp drvn colp coln vb_out run_output vdd 0 rigel_output_stage

.control
tran 1n 300n
meas tran vcc_a avg i(vvcc) from=200n to=300n
let idle_ma = -1e3*vcc_a
print idle_ma
.endc

.end
