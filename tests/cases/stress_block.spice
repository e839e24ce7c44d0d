* stress test block: the second device's source is an inner net, its body the block's pin
.subckt sg13_lv_nmos d g s b w=1u l=0.13u
R1 d s 1k
R2 g 0 1meg
R3 b 0 1meg
.ends sg13_lv_nmos

.subckt sg13g2_inv_1 a y
R1 a y 1meg
.ends sg13g2_inv_1

.subckt pair d g out b
XM1 d g mid b sg13_lv_nmos w=1u l=0.13u
* the second device's drain is the first's source
XM2 mid g out b
+ sg13_lv_nmos w=1u l=0.13u
.ends pair
