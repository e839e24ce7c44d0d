* small: schematic of the cell in extraction_small.spice
.subckt small in out bias vss
XR1 in g vss rppd w=0.5u l=5u
XM1 out g in vss sg13_lv_nmos w=1u l=0.13u ng=1
XR2 g bias vss rhigh w=0.5u l=5u
.ends small
