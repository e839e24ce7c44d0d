* lvs_netlist case: a top cell over an included arm
.include lvs_arm.spice

.subckt top ant tx rx g vss
XTX ant tx g vss arm
XRX ant rx g vss arm
.ends top
