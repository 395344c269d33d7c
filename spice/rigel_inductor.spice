* ==============================================================================
*  rigel_inductor.spice  Lumped inductor models, Q = 10 before substrate capacitance
* ==============================================================================
* The metal DC resistance sits in series, apart from the shunt loss that sets
* Q at f0, so a DC feed through the inductor drops only rdc. The inner L and
* shunt R are solved so that, without cp and cn, the impedance from p to n at
* f0 is exactly (1/q + j) w0 l, which holds both L and Q at their nominal
* values there. cp and cn then lower the Q and raise the inductance at the
* terminals, most in the 18.3 nH input coil.
*
* The values are written out in each element with no .param card inside the
* subcircuits. Each cell netlist can carry its own copy of this file, and
* ngspice ignores a repeated definition cleanly only when it holds no .param.

* ------------------------------------------------------------------------------
*  Plain two-terminal inductor
* ------------------------------------------------------------------------------
.subckt rigel_inductor p n sub l=3.9n q=10 f0=2.45g rdc_per_h=0.25e9 csub_per_h=10e-6
rdc  p   mid  {rdc_per_h*l}
lind mid n    {l*((6.28318530718*f0/q - rdc_per_h)**2 + (6.28318530718*f0)**2)/(6.28318530718*f0)**2}
rsh  mid n    {l*((6.28318530718*f0/q - rdc_per_h)**2 + (6.28318530718*f0)**2)/(6.28318530718*f0/q - rdc_per_h)}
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
rdca a    mida {rdc_per_h*l/2}
la   mida tap  {l*((6.28318530718*f0/q - rdc_per_h)**2 + (6.28318530718*f0)**2)/(2*(1 + k)*(6.28318530718*f0)**2)}
rsha mida tap  {l*((6.28318530718*f0/q - rdc_per_h)**2 + (6.28318530718*f0)**2)/(2*(6.28318530718*f0/q - rdc_per_h))}
rdcb b    midb {rdc_per_h*l/2}
lb   tap  midb {l*((6.28318530718*f0/q - rdc_per_h)**2 + (6.28318530718*f0)**2)/(2*(1 + k)*(6.28318530718*f0)**2)}
rshb midb tap  {l*((6.28318530718*f0/q - rdc_per_h)**2 + (6.28318530718*f0)**2)/(2*(6.28318530718*f0/q - rdc_per_h))}
kab  la   lb   {k}
ca   a    sub  {csub_per_h*l/4}
cb   b    sub  {csub_per_h*l/4}
ct   tap  sub  {csub_per_h*l/2}
.ends rigel_inductor_ct
