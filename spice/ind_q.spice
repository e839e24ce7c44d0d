* ind_q: lumped inductor, Q = 13.7 at 28 GHz
.subckt ind_q p n l=100p
L1 p m {l}
R1 m n {2*3.14159265*28e9*l/13.7}
.ends ind_q
