# tinyrfswitch build and test

CONFIG  := signoff/tinyrfswitch.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  := tt_1p20V_27C
BENCHES := sparam p1db wake_tx wake_rx frame idd
PYTHON  ?= python3

.PHONY: all deps netlist benches cpu crossings test signoff check clean

all: benches

# Python packages the scripts import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# sequencer gate netlist
netlist: build/rfsw_seq.spice

build/rfsw_seq.spice: rtl/rfsw_seq.sv rtl/synth.tcl scripts/spice_netlist.py
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/rfsw_seq.synth.log -c rtl/synth.tcl
	$(PYTHON) scripts/spice_netlist.py build/rfsw_seq.json --top rfsw_seq \
	  --kit $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
	  --ports "clk rst_n pd sel_tx g_tx c_tx g_rx c_rx idle" -o $@

# main benches at typical, side by side, no mismatch samples; every figure and missed row is
# printed, and the target fails only where a bench printed no figures
benches: deps netlist
	mkdir -p build
	-signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0 -j 6 2>&1 | tee build/benches.log
	@for b in $(BENCHES); do grep -q "^$$b $(CORNER)" build/benches.log || \
	  { echo "bench $$b printed no figures (see build/benches.log)"; exit 1; }; done
	@echo "Rows missed at $(CORNER) (signoff/pending says why):"; grep "^row .*missed" build/benches.log || echo "none"

# CPU seconds of every bench at every corner (outside CI)
cpu: deps netlist
	command -v bc >/dev/null && test -x /usr/bin/time || \
	  { apt-get update -qq && apt-get install -y -qq bc time; }
	scripts/bench_cpu.sh

# shortest benches once at the crossings of the specification's ranges (outside CI)
crossings: deps netlist
	scripts/crossings.sh

test: deps
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each whole; a failed one fails the target after the rest ran
signoff: deps netlist
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

check: netlist test signoff

clean:
	rm -rf build
