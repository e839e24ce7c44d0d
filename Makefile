# tinyrfswitch build and test

CONFIG  := signoff/tinyrfswitch.toml
DSB_CONFIG  := signoff/rfsw_dsb.toml
DSB_BENCHES := sparam p1db stress_pd gdrv ref nvg nvg_slow wake_tx wake_rx frame idd
# every configuration in signoff/, each run whole in CI
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  := tt_1p20V_27C
BENCHES := model flow logic sparam p1db wake_tx wake_rx frame idd
# one whole run at a time with every core to itself, so jobs never outnumber the cores
CORES   := $(shell nproc)
PYTHON  ?= python3
# the layout scripts need the klayout module, which $PYTHON_EXE has
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# klayout-pex installs only on Python 3.12 here
KPEX_PYTHON  ?= /root/.pyenv/versions/3.12.1/bin/python3.12
KPEX_VERSION := 0.11.1
KPEX_VENV    := build/kpex-venv
KPEX         := $(KPEX_VENV)/bin/kpex
KPEX_STAMP   := $(KPEX_VENV)/klayout-pex-$(KPEX_VERSION)

.PHONY: dsb all deps netlist benches cpu crossings views test signoff check clean layout layout-plot drc lvs kpex extract \
  model logic flow ratings plots touchstone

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
	  --ports "clk rst_n pd sel_tx arm_ok g_tx c_tx g_rx c_rx idle" -o $@

# main benches at typical, side by side, no mismatch samples; every figure and missed row is
# printed, and the target fails only where a bench printed no figures
benches: deps netlist extract
	mkdir -p build
	-signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0 -j 6 2>&1 | tee build/benches.log
	@for b in $(BENCHES); do grep -q "^$$b $(CORNER)" build/benches.log || \
	  { echo "bench $$b printed no figures (see build/benches.log)"; exit 1; }; done
	$(MAKE) dsb
	@echo "Rows missed at $(CORNER) (signoff/pending says why):"; grep "^row .*missed" build/benches.log || echo "none"

# the real-number model against the transistors at typical
model: deps netlist extract
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

# CPU seconds of every bench at every corner (outside CI)
cpu: deps netlist
	command -v bc >/dev/null && test -x /usr/bin/time || \
	  { apt-get update -qq && apt-get install -y -qq bc time; }
	@status=0; for c in $(CONFIGS); do CONFIG=$$c scripts/bench_cpu.sh || status=1; done; exit $$status

# shortest benches once at the crossings of the specification's ranges (outside CI)
crossings: deps netlist extract
	scripts/crossings.sh

# sparam at every corner and crossing, extracted beside schematic (outside CI)
views: deps extract
	scripts/sparam_views.sh

# capacitance-only extraction of the drawn core
kpex: $(KPEX_STAMP)

$(KPEX_STAMP):
	@test -x $(KPEX_PYTHON) || { echo "no Python 3.12 at $(KPEX_PYTHON): set KPEX_PYTHON" >&2; exit 1; }
	rm -rf $(KPEX_VENV)
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check klayout-pex==$(KPEX_VERSION)
	touch $@

extract: build/extracted/rfsw_core.spice

# the 2.5D engine, coupled capacitances; MIM plates are left to the cap_cmim model. A netlist
# that differs from the schematic is kept aside as .differs, so that no later make takes it as built.
build/extracted/rfsw_core.spice: build/layout/rfsw_core.gds spice/rfsw_core.spice spice/rfsw_arm.spice scripts/extracted_netlist.py | $(KPEX_STAMP)
	rm -rf build/kpex/rfsw_core
	mkdir -p build/kpex build/extracted
	$(KPEX) extract --pdk ihp-sg13g2 --gds $< --cell rfsw_core --2.5D --mode CC --blackbox y \
	  --threads 1 --out-dir build/kpex/rfsw_core > build/kpex/rfsw_core.log 2>&1 \
	  || { tail -30 build/kpex/rfsw_core.log; exit 1; }
	$(KPEX_VENV)/bin/python scripts/extracted_netlist.py build/kpex/rfsw_core/rfsw_core__rfsw_core/rfsw_core_k25d_pex_netlist.spice \
	  --schematic spice/rfsw_core.spice --cell rfsw_core --layout $< \
	  --extractor "klayout-pex $(KPEX_VERSION) (2.5D engine)" -o $@ \
	  || { rm -f $@.differs; test ! -f $@ || mv $@ $@.differs; exit 1; }

# sequencer logic bench around the model and reset test, in Icarus
logic: netlist
	$(PYTHON) tb/logic.py --check

# the sequencer through the kit's stock OpenROAD flow, timed and checked against its gate netlist
flow: netlist
	scripts/flow.sh

test: deps
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each whole and one after another, the variant last; a failed one
# fails the target after the rest ran (SIGNOFF OPEN exits 0)
signoff: deps netlist extract
	@status=0; for c in $(filter-out $(DSB_CONFIG),$(CONFIGS)) $(DSB_CONFIG); do signoff run -j $(CORES) $$c || status=1; done; exit $$status

# the dual-supply variant's benches once at typical, side by side (outside CI: its whole run is
# in make signoff); fails where a bench printed no figures
dsb: deps netlist extract
	mkdir -p build
	-signoff sim $(DSB_CONFIG) $(DSB_BENCHES) --corner $(CORNER) --samples 0 -j 3 --out build/dsb > build/dsb.log 2>&1
	@grep -v "^row .*, met" build/dsb.log
	@status=0; for b in $(DSB_BENCHES); do grep -Eq "^$$b $(CORNER)[^:]*: [a-z0-9_]+=" build/dsb.log || \
	  { echo "dual-supply bench $$b printed no figures (see build/dsb.log)"; status=1; }; done; \
	  echo "Rows of the dual-supply variant missed at $(CORNER) (signoff/pending says why):"; \
	  grep -E "^row .*(missed|not measured)" build/dsb.log || echo "none"; exit $$status

# CI: the tests, then the three configurations whole
check: netlist kpex extract test
	$(MAKE) signoff

# drawn switch core: build/layout/rfsw_core.gds (never committed)
layout: build/layout/rfsw_core.gds

build/layout/rfsw_core.gds: layout/rfsw_core.py spice/rfsw_arm.spice
	$(KLAYOUT_PYTHON) layout/rfsw_core.py -o $@

# picture of the drawn core for the README
layout-plot: doc/rfsw_core_layout.png

doc/rfsw_core_layout.png: build/layout/rfsw_core.gds layout/plot_layout.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< $@ --width 1400 --texts

# the kit's KLayout DRC: main and extra (maximal) rules, one thread; density aside (a finished chip's)
drc: build/layout/rfsw_core.gds
	rm -rf build/layout/drc
	python3 $(KIT_KLAYOUT)/tech/drc/run_drc.py --path=$< --topcell=rfsw_core --mp=1 --no_density \
	  --run_dir=build/layout/drc > build/layout/drc.log 2>&1 || true
	@grep -E "DRC Check (Passed|Failed)|Violated rules" build/layout/drc.log || echo "DRC: no verdict in build/layout/drc.log"
	@grep -q "DRC Check Passed" build/layout/drc.log

# the kit's KLayout LVS, with the isolbox's n-well tie connected in a copy of the deck, against
# spice/rfsw_core.spice written as the deck reads it
lvs: build/layout/rfsw_core.gds
	$(PYTHON) layout/lvs_netlist.py spice/rfsw_core.spice -o build/layout/rfsw_core.lvs.spice
	$(PYTHON) layout/lvs_deck.py build/layout/lvs-deck
	rm -rf build/layout/lvs
	python3 build/layout/lvs-deck/run_lvs.py --layout=$< --netlist=build/layout/rfsw_core.lvs.spice \
	  --topcell=rfsw_core --run_dir=build/layout/lvs > build/layout/lvs.log 2>&1 || true
	@grep -E "Outcome" build/layout/lvs.log || echo "LVS: no verdict in build/layout/lvs.log"
	@grep -q "Comparison mode: PASS" build/layout/lvs.log

clean:
	rm -rf build

# datasheet runs, plots and Touchstone files (outside CI); every simulation stays in build/
SHEET_CORNERS := tt_1p20V_27C ss_1p08V_125C ff_1p32V_m40C ss_1p08V_m40C
SHEET_SOURCES := spice/rfsw_arm.spice spice/rfsw_core.spice spice/rfsw_rf.spice spice/ind_q.spice \
  signoff/tinyrfswitch.toml signoff/tinyrfswitch.limits.toml build/extracted/rfsw_core.spice build/rfsw_seq.spice

# input-power ratings, TX and power-down, at each corner; make ratings always reruns them
ratings: deps netlist extract
	scripts/ratings.sh

build/ratings/summary.txt: tb/ratings.py tb/compression.py tb/wrdata.py tb/p1db.sp tb/p1db_pd.sp \
  ratings/ratings.toml scripts/ratings.sh $(SHEET_SOURCES) | deps
	scripts/ratings.sh

build/sparam/done: tb/sparam.sp tb/sparam.py scripts/sparam_runs.sh $(SHEET_SOURCES) | deps
	scripts/sparam_runs.sh

build/wake/done: tb/wake_tx.sp tb/wake.inc tb/envelope.py spice/rfsw_top.spice $(SHEET_SOURCES) | deps
	rm -f $@
	$(PYTHON) scripts/plots.py --stamp build/wake
	-signoff sim $(CONFIG) wake_tx --corner tt_1p20V_27C --samples 0 --out build/wake/tt_1p20V_27C \
	  > build/wake/tt_1p20V_27C.log 2>&1
	grep -m1 "^wake_tx tt_1p20V_27C" build/wake/tt_1p20V_27C.log
	touch $@

# the datasheet's curves into doc/ (the layout picture is make layout-plot's)
plots: build/sparam/done build/ratings/summary.txt build/wake/done | deps
	$(PYTHON) scripts/plots.py --sparam build/sparam --ratings build/ratings --wake build/wake --out doc

# one Touchstone file a state and corner, never committed
touchstone: build/sparam/done | deps
	rm -rf build/touchstone
	$(PYTHON) scripts/touchstone.py $(foreach c,$(SHEET_CORNERS),build/sparam/$(c)/spec/sparam/$(c)) \
	  --out build/touchstone --source "signoff sim $(CONFIG) sparam --corner {corner} --samples 0, extracted core, $$(cat build/sparam/commit.txt)"
