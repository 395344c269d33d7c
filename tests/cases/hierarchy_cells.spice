* ==============================================================================
*  hierarchy_cells.spice  Cells under the walker test deck
* ==============================================================================
.subckt half c b e
XQ1 c b e gnd npn13G2 Nx=2
+ le=0.9u
.ends half

.subckt pair_top out vdd gnd
xleft  out  bias tail half
xright vdd  bias tail half
XQtail tail bias gnd gnd npn13G2 Nx=4 $ tail source
r1 vdd bias 10k
.ends pair_top
