# tinyrfswitch build and test

CONFIG  := signoff/tinyrfswitch.toml
CORNER  := tt_1p20V_27C
BENCHES := sparam p1db wake_tx wake_rx frame idd
PYTHON  ?= python3

.PHONY: all netlist benches cpu test signoff check clean

all: netlist benches

# sequencer gate netlist
netlist: build/rfsw_seq.spice

build/rfsw_seq.spice: rtl/rfsw_seq.sv rtl/synth.tcl scripts/spice_netlist.py
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/rfsw_seq.synth.log -c rtl/synth.tcl
	$(PYTHON) scripts/spice_netlist.py build/rfsw_seq.json --top rfsw_seq \
	  --kit $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
	  --ports "clk rst_n pd sel_tx g_tx c_tx g_rx c_rx idle" -o $@

# main benches at typical, one after another
benches: netlist
	@for b in $(BENCHES); do \
	  signoff sim $(CONFIG) $$b --corner $(CORNER) || exit 1; \
	done

# CPU seconds of every bench at every corner (outside CI)
cpu: netlist
	scripts/bench_cpu.sh

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

check: netlist test signoff

clean:
	rm -rf build
