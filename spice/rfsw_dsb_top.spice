* rfsw_dsb_top: dual-supply T/R switch, negative off level and clamped on level
.subckt rfsw_dsb_top ant tx rx clk rst_n pd sel_tx idle vnn_ok vdd vss

* RF path; every channel at 0 V, so ct and cr sit on vss
Xrf ant tx rx gt vss gr vss vdd vss rfsw_rf

* bias: nA reference, negative generator, gate-on clamp
Xref vdd vss ib_nvg ib_vgon rfsw_ref
Xnvg vdd vss vnn vnn_ok arm_ok lost ib_nvg rfsw_nvg
Xvgon vdd vss vgon vgon_ok ib_vgon rfsw_vgon

* gate drivers: vgon when on, vnn when off
Xdtx g_tx gt vgon vdd vss vnn rfsw_gdrv
Xdrx g_rx gr vgon vdd vss vnn rfsw_gdrv

* ready: set once arm_ok and vgon_ok are both high, the rise synchronised by two flops, then
* held by its own OR. Only lost (vnn above about -0.25 V) or the power-on reset clears it:
* arm_ok alone holds turn-ons while vnn recovers, and vgon_ok gates the first ready only,
* because each turn-on dips vgon
Xpor vdd vss por_n rfsw_por
Xclr ready_rst_n lost por_n vdd vss sg13g2_nor2b_1
Xrdy ready arm_ok vgon_ok ready_s vdd vss sg13g2_a21o_1
Xrs1 ready_m ready_mb clk ready ready_rst_n vdd vss sg13g2_dfrbp_1
Xrs2 ready_s ready_sb clk ready_m ready_rst_n vdd vss sg13g2_dfrbp_1
Xrst seq_rst_n rst_n ready_s vdd vss sg13g2_and2_1

* sequencer; c_tx and c_rx unused
Xseq clk seq_rst_n pd sel_tx arm_ok g_tx c_tx g_rx c_rx idle vdd vss rfsw_seq

* estimated wiring until drawn: 0.05 fF/um of Metal2 to substrate
* vnn, vgon: about 160 um each to both drivers
CWVNN vnn vss 8f
CWVGON vgon vss 8f
* driver outputs to the core's gate pins, about 100 um
CWGT gt vss 5f
CWGR gr vss 5f
* sequencer to driver inputs, about 60 um
CWGTX g_tx vss 3f
CWGRX g_rx vss 3f
* reference currents, about 60 um
CWIBN ib_nvg vss 3f
CWIBV ib_vgon vss 3f
* status and reset logic, about 40 um each
CWOK vnn_ok vss 2f
CWVOK vgon_ok vss 2f
CWARM arm_ok vss 2f
CWRDY ready vss 2f
CWRDM ready_m vss 2f
CWRDS ready_s vss 2f
CWRST seq_rst_n vss 2f
CWLOST lost vss 2f
CWPOR por_n vss 2f
CWRRST ready_rst_n vss 2f
.ends rfsw_dsb_top
