* =============================================================================
* divider_cell.spice    Two-resistor cell for the node checks
* =============================================================================
.subckt divider_cell top bottom
r1    top   mid     1k
r2    mid   bottom  1k
c1    mid   bottom  1p
.ends divider_cell
