* rfsw_core: two arms mirrored about the antenna junction
.include rfsw_arm.spice

.subckt rfsw_core ant tx rx dt st dr sr gt ct gr cr vdd vss
XTX ant tx dt st gt ct vdd vss rfsw_arm
XRX ant rx dr sr gr cr vdd vss rfsw_arm
.ends rfsw_core
