* ==============================================================================
*  rigel_inductor.spice  Lumped inductor models, Q = 10 at 2.45 GHz
* ==============================================================================
* The metal DC resistance sits in series, apart from the shunt loss that sets
* Q at f0, so a DC feed through the inductor drops only rdc. The inner L and
* shunt R are solved so that the terminal impedance at f0 is exactly
* (1/q + j) w0 l, which keeps both L and Q at their nominal values there.

* ------------------------------------------------------------------------------
*  Plain two-terminal inductor
* ------------------------------------------------------------------------------
.subckt rigel_inductor p n sub l=3.9n q=10 f0=2.45g rdc_per_h=0.25e9 csub_per_h=10e-6
.param w0    = {2*3.14159265358979*f0}
.param x0    = {w0*l}
.param rdc   = {rdc_per_h*l}
.param loss  = {x0/q - rdc}
.param shunt = {(loss*loss + x0*x0)/loss}
.param linner = {(loss*loss + x0*x0)/(x0*w0)}
rdc  p   mid  {rdc}
lind mid n    {linner}
rsh  mid n    {shunt}
cp   p   sub  {csub_per_h*l/2}
cn   n   sub  {csub_per_h*l/2}
.ends rigel_inductor

* ------------------------------------------------------------------------------
*  Centre-tapped inductor, l end to end, halves coupled by k
* ------------------------------------------------------------------------------
* The halves are wound in one sense, so lb runs from the tap to b and a current
* from a through the tap to b sees lh*(1 + k) in each half. The common mode
* (a and b together against the tap) sees lh*(1 - k) in each half. The shunt
* loss is set for the differential mode, so the coil has Q = q end to end.
.subckt rigel_inductor_ct a b tap sub l=3.9n k=0.4 q=10 f0=2.45g rdc_per_h=0.25e9 csub_per_h=10e-6
.param w0    = {2*3.14159265358979*f0}
.param x0    = {w0*l/2}
.param rdc   = {rdc_per_h*l/2}
.param loss  = {x0/q - rdc}
.param shunt = {(loss*loss + x0*x0)/loss}
.param lh    = {(loss*loss + x0*x0)/(x0*w0*(1 + k))}
rdca a    mida {rdc}
la   mida tap  {lh}
rsha mida tap  {shunt}
rdcb b    midb {rdc}
lb   tap  midb {lh}
rshb midb tap  {shunt}
kab  la   lb   {k}
ca   a    sub  {csub_per_h*l/4}
cb   b    sub  {csub_per_h*l/4}
ct   tap  sub  {csub_per_h*l/2}
.ends rigel_inductor_ct
