* klayout-pex style netlist of a small cell, written for the tests of scripts/extracted_netlist.py
.SUBCKT small out in bias vss sub!
X$1 vss sub! ptap1
X$2 in \$4 sub! rppd w=5e-07 l=5e-06 ps=0 b=0 m=1
X$3 out \$4 in sub! sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=3.4e-13
+ ps=2.68e-06 pd=2.68e-06
X$4 \$4 bias sub! rhigh w=5e-07 l=5e-06 ps=0 b=0 m=1
Cext_1 in out 1f
Cext_2 \$9 in 1f
Cext_3 \$9 out 2f
Cext_4 \$9 sub! 3f
Cext_5 vss sub! 4f
Cext_6 sub! out 0.5f
.ENDS small
