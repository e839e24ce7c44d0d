# tinyrfswitch build and test

CONFIG  := signoff/tinyrfswitch.toml
CORNER  := tt_1p20V_27C
BENCHES := sparam p1db wake_tx wake_rx frame idd
PYTHON  ?= python3

# klayout-pex installs only on Python 3.12 here
KPEX_PYTHON  ?= /root/.pyenv/versions/3.12.1/bin/python3.12
KPEX_VERSION := 0.11.1
KPEX_VENV    := build/kpex-venv
KPEX         := $(KPEX_VENV)/bin/kpex
CONFIGS      := $(wildcard signoff/*.toml)
CONFIGS      := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist benches cpu test signoff check clean kpex extract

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

# capacitance-only extraction of the drawn core
kpex: $(KPEX)

$(KPEX):
	@test -x $(KPEX_PYTHON) || { echo "no Python 3.12 at $(KPEX_PYTHON): set KPEX_PYTHON" >&2; exit 1; }
	rm -rf $(KPEX_VENV)
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check klayout-pex==$(KPEX_VERSION)

extract: build/extracted/rfsw_core.spice

# the 2.5D engine, coupled capacitances; MIM plates are left to the cap_cmim model
build/extracted/rfsw_core.spice: build/layout/rfsw_core.gds spice/rfsw_core.spice spice/rfsw_arm.spice scripts/extracted_netlist.py | $(KPEX)
	rm -rf build/kpex/rfsw_core
	mkdir -p build/kpex build/extracted
	$(KPEX) extract --pdk ihp-sg13g2 --gds $< --cell rfsw_core --2.5D --mode CC --blackbox y \
	  --threads 1 --out-dir build/kpex/rfsw_core > build/kpex/rfsw_core.log 2>&1 \
	  || { tail -30 build/kpex/rfsw_core.log; exit 1; }
	$(PYTHON) scripts/extracted_netlist.py build/kpex/rfsw_core/rfsw_core__rfsw_core/rfsw_core_k25d_pex_netlist.spice \
	  --schematic spice/rfsw_core.spice --cell rfsw_core --layout $< \
	  --extractor "klayout-pex $(KPEX_VERSION) (2.5D engine)" -o $@

test:
	$(PYTHON) -m pytest -q tests

# every configuration, each to its verdict
signoff: netlist extract
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

check: netlist kpex test signoff

clean:
	rm -rf build
