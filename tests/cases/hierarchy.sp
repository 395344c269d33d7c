hierarchy test deck
* ==============================================================================
*  hierarchy.sp  Nested cells with npn13G2 devices for the walker
* ==============================================================================
.include hierarchy_cells.spice
vsupply vdd 0 1.5
xtop out vdd 0 pair_top
.end
