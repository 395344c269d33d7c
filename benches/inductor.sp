Inductor model check at 2.45 GHz
* ==============================================================================
*  inductor.sp  Q, L and DC resistance of both inductor models
* ==============================================================================
* zcm_ct_ohm is the impedance that each end sees when a and b are driven with
* equal currents against the tap, the way the balun's collectors see it.

.include $ROOT/spice/rigel_inductor.spice

* ------------------------------------------------------------------------------
*  Plain inductor, 3.9 nH
* ------------------------------------------------------------------------------
xplain    plain_p 0 0 rigel_inductor l=3.9n
iplain    0 plain_p dc 1m ac 1

* ------------------------------------------------------------------------------
*  Centre-tapped inductor, differential drive
* ------------------------------------------------------------------------------
xdiff     diff_a diff_b 0 0 rigel_inductor_ct l=3.9n k=0.4
idiff_a   0 diff_a dc 1m ac 1
idiff_b   diff_b 0 dc 1m ac 1

* ------------------------------------------------------------------------------
*  Centre-tapped inductor, common-mode drive
* ------------------------------------------------------------------------------
xcommon   common_a common_b 0 0 rigel_inductor_ct l=3.9n k=0.4
icommon_a 0 common_a dc 0 ac 1
icommon_b 0 common_b dc 0 ac 1

.control
save plain_p diff_a diff_b common_a

op
let rdc_plain_ohm = v(plain_p)/1m
let rdc_a = v(diff_a)/1m
let rdc_b = -v(diff_b)/1m
let rdc_ct_ohm = rdc_a
if rdc_b > rdc_a
  let rdc_ct_ohm = rdc_b
end
print rdc_plain_ohm rdc_ct_ohm

ac lin 1 2.45g 2.45g
let omega      = 2*3.14159265358979*2.45e9
let zplain     = v(plain_p)
let zdiff      = v(diff_a) - v(diff_b)
let q_plain    = real(imag(zplain)/real(zplain))
let l_plain_nh = real(imag(zplain)/omega*1e9)
let q_ct       = real(imag(zdiff)/real(zdiff))
let l_ct_nh    = real(imag(zdiff)/omega*1e9)
let zcm_ct_ohm = real(mag(v(common_a)))
print q_plain l_plain_nh q_ct l_ct_nh zcm_ct_ohm
.endc

.end
