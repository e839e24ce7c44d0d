# rfsw_seq through the kit's stock OpenROAD flow (scripts/flow.sh sets FLOW_PROJECT and FLOW_NETLIST)
export DESIGN_NAME = rfsw_seq
export PLATFORM    = ihp-sg13g2

# the gate netlist that the transistor benches simulate, in place of the flow's own synthesis
export SYNTH_NETLIST_FILES = $(FLOW_NETLIST)
export SDC_FILE = $(FLOW_PROJECT)/rtl/rfsw_seq.sdc

# the smallest core that takes the platform's TopMetal straps
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6

# the kit's slow and fast Liberty (scripts/flow.sh sets KIT_LIBERTY)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Every cell and signal net is dont_touch from the floorplan on, so that no repair step resizes,
# removes or buffers one; with nothing left to repair, the repair passes after the tree and global
# route are skipped, and no port is buffered. Hold is then repaired nowhere: flow/report.tcl judges it.
export PRE_FLOORPLAN_TCL = $(FLOW_PROJECT)/flow/dont_touch.tcl
export PRE_PDN_TCL = $(FLOW_PROJECT)/flow/release_touch.tcl
export POST_PDN_TCL = $(FLOW_PROJECT)/flow/dont_touch.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1

# the clock step builds no tree on the six flops' clock net
export PRE_CTS_TCL = $(FLOW_PROJECT)/flow/clock_tree.tcl

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_PROJECT)/flow/fastroute.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
