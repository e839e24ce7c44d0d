* lvs_netlist case: one of each kit device, called as ngspice needs
.subckt arm a b g vss
XC1 a d cap_cmim w=26u l=26u
XM1 d g1 b p sg13_lv_nmos w=100u l=0.13u ng=20
XR1 g g1 vss rhigh w=0.5u l=10u
XR2 p vss vss rppd w=0.5u l=13u
XI1 p w vss isolbox w=8.28u l=14.31u
.ends arm
