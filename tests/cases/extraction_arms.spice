* klayout-pex style netlist of a cell placed twice, written for the tests of scripts/extracted_netlist.py
.SUBCKT pair a1 a2 b1 b2 sub! vss
X$1 vss sub! ptap1
X$2 \$1.mid b1 sub! rhigh w=5e-07 l=5e-06 ps=0 b=0 m=1
X$3 \$2.mid b2 sub! rhigh w=5e-07 l=5e-06 ps=0 b=0 m=1
X$4 a1 \$1.mid sub! rppd w=5e-07 l=5e-06 ps=0 b=0 m=1
X$5 a2 \$2.mid sub! rppd w=5e-07 l=5e-06 ps=0 b=0 m=1
Cext_1 \$1.mid \$2.mid 0.007f
Cext_2 \$1.mid sub! 0.25f
Cext_3 \$2.mid sub! 0.25f
.ENDS pair
