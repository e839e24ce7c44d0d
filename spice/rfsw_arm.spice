* rfsw_arm: cross-biased series arm, three floated devices in their own isolated p-wells
.subckt rfsw_arm a b d s g c vdd vss

* blocking capacitors, 0.6 pF: 9.6 ohm at 27.5 GHz, tuned out by the port inductors;
* each plate carries 3 to 8 fF to the substrate once drawn, and 1 pF cost 0.1 dB more
XCBA a d cap_cmim w=20u l=20u
XCBB s b cap_cmim w=20u l=20u

* stack of three 100 um devices: R_on and C_off of one 33 um device
* 33 um, not 110 um: each floated p-well's junctions load the through path, and the
* matching inductors can absorb no more than about 110 fF of shunt capacitance at 28 GHz
* 20 fingers of 5 um; junction areas from the kit's formula for an even finger count
XM1 d  g1 n1 p1 sg13_lv_nmos w=100u l=0.13u ng=20
XM2 n1 g2 n2 p2 sg13_lv_nmos w=100u l=0.13u ng=20
XM3 n2 g3 s  p3 sg13_lv_nmos w=100u l=0.13u ng=20

* gate resistors, about 27 kohm each at minimum width: the resistor's own body
* capacitance loads the floated gate less than at 1 um, and the wake allows it
XRG1 g g1 vss rhigh w=0.5u l=10u
XRG2 g g2 vss rhigh w=0.5u l=10u
XRG3 g g3 vss rhigh w=0.5u l=10u

* channel bias, 6.8 kohm on every channel node, at minimum width: a third of the
* body capacitance of 1 um, which loads the RF path directly
XRB1 c d  vss rppd w=0.5u l=13u
XRB2 c n1 vss rppd w=0.5u l=13u
XRB3 c n2 vss rppd w=0.5u l=13u
XRB4 c s  vss rppd w=0.5u l=13u

* own isolated p-well per device, 8.28 x 14.31 um as drawn: the 20 fingers in one row (10.5 x 5 um)
* and a P+ body strip beside them, every Activ 0.59 um inside the p-well (nmosi.b: 1.24 um inside
* the nBuLay, which the PCell draws 0.65 um beyond the p-well), in the PCell's 1.05 um n-well ring;
* two rows of 10 in a P+ ring took 12 x 14 um, and the smaller well loads the through path less
XIB1 p1 w1 vss isolbox w=8.28u l=14.31u
XIB2 p2 w2 vss isolbox w=8.28u l=14.31u
XIB3 p3 w3 vss isolbox w=8.28u l=14.31u

* body to ground, about 38 kohm: the body must float at 28 GHz, and it never switches
XRBD1 p1 vss vss rhigh w=0.5u l=14u
XRBD2 p2 vss vss rhigh w=0.5u l=14u
XRBD3 p3 vss vss rhigh w=0.5u l=14u

* deep n-well to VDD, about 38 kohm, static
XRNW1 w1 vdd vss rhigh w=0.5u l=14u
XRNW2 w2 vdd vss rhigh w=0.5u l=14u
XRNW3 w3 vdd vss rhigh w=0.5u l=14u
.ends rfsw_arm
