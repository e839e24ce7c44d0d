* stress test deck: two levels of hierarchy, a stand-in MOS of resistors, a kit cell skipped
.include stress_block.spice

* drain swings 1.0 V peak about 0.2 V; the other terminals are DC
Vd d 0 SIN(0.2 1.0 1e9)
Vg g 0 -0.5
Vb b 0 0.1
Xtop d g out b pair
Xcell d out sg13g2_inv_1
Rout out 0 1k

.control
tran 10p 4n
STRESS_LINES
.endc
.end
