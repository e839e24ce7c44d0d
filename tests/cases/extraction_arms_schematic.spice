* pair: schematic of the cell in extraction_arms.spice
.subckt half a b vss
XR1 a mid vss rppd w=0.5u l=5u
XR2 mid b vss rhigh w=0.5u l=5u
.ends half

.subckt pair b2 a2 b1 a1 vss
XRIGHT a2 b2 vss half
XLEFT a1 b1 vss half
.ends pair
