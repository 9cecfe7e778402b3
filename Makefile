VENV := build/venv
PY := $(VENV)/bin/python
CELLS := cells/inv.py cells/tap.py cells/dfrq.py cells/sync2.py cells/rstsync.py
SYNC_CELLS := cells/sync2.py cells/rstsync.py
SYNC_NAMES := arden_sync2_1 arden_rstsync_1
LOGIC_CELLS := arden_inv_1 arden_dfrq_1 arden_sync2_1 arden_rstsync_1
PHYSICAL_CELLS := arden_tap_1
KIT_CELLS := sg13g2_inv_1 sg13g2_dfrbpq_1 sg13g2_dfrbp_1
TIME := python3 tools/stage.py
ROWBLOCK := build/rowblock

.PHONY: all venv cells extract characterise views update-views compare rowblock signoff pytest test pending taus \
	taus-extracted tcq-slope sync-taus loop-budget margin margin-check pin-current meta-window stick clean

all: views signoff

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt tools/python311.sh
	base=$$(sh tools/python311.sh) && $$base -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

cells: venv
	$(TIME) cells -- $(PY) -m arden.build $(CELLS)

extract: cells
	$(TIME) extract -- signoff extract signoff/arden.toml

characterise: extract
	$(TIME) characterise -- $(PY) -m arden.timing characterise $(LOGIC_CELLS)

views: characterise
	$(TIME) liberty -- $(PY) -m arden.timing.liberty --cells $(LOGIC_CELLS) --physical $(PHYSICAL_CELLS)
	$(TIME) verilog -- $(PY) -m arden.timing.verilog

# COMMITTED VIEWS
# signoff's rebuilt check holds these equal to what CI builds
update-views: views
	cp build/lef/*.lef lef/
	cp build/liberty/*.lib liberty/
	cp build/verilog/*.v verilog/

compare: characterise taus-extracted chains compare-taus
	$(TIME) compare-characterise -- $(PY) -m arden.timing characterise $(KIT_CELLS) $(CHAINS)
	$(PY) -m arden.timing.compare --pairs arden_inv_1:sg13g2_inv_1 arden_dfrq_1:sg13g2_dfrbpq_1 arden_dfrq_1:sg13g2_dfrbp_1 \
	  arden_sync2_1:sg13g2_dfrbpq_1_chain2 arden_rstsync_1:sg13g2_dfrbpq_1_chain2_tied \
	  --taus build/taus --out doc/compare.rst

# ROW BLOCK
rowblock: cells
	mkdir -p $(ROWBLOCK)
	$(TIME) rowblock -- sh -c '\
	  openroad -exit -no_init flow/rowblock/rowblock.tcl > $(ROWBLOCK)/openroad.log 2>&1 || { tail -n 20 $(ROWBLOCK)/openroad.log; exit 1; }; \
	  $(PY) flow/rowblock/merge_gds.py $(ROWBLOCK)/rowblock.def $(ROWBLOCK)/rowblock.gds --lef build/lef/*.lef --gds build/gds/*.gds && \
	  $(PY) flow/rowblock/track_vias.py $(ROWBLOCK)/rowblock.def --lef build/lef/*.lef'

signoff: views rowblock
	$(TIME) signoff -- signoff run signoff/arden.toml

pytest: views
	$(TIME) pytest -- $(PY) -m pytest -q tests

# LOOP TIME CONSTANTS
DFRQ_NETLIST := build/schematic/arden_dfrq_1.spice
KIT_NETLIST := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
MASTER := --pins CLK=1 D=0 RESET_B=1 --outputs Q
SLAVE := --pins CLK=0 D=0 RESET_B=1 --outputs Q
TAU := $(PY) benches/latch_tau.py

taus: cells
	for corner in typ_1p20V_25C slow_1p08V_125C; do \
	  $(TAU) $(DFRQ_NETLIST) arden_dfrq_1 xdut.m1 xdut.m2 $(MASTER) --corner $$corner || exit 1; \
	  $(TAU) $(DFRQ_NETLIST) arden_dfrq_1 xdut.s1 xdut.s2 $(SLAVE) --corner $$corner || exit 1; \
	  $(TAU) $(KIT_NETLIST) sg13g2_dfrbpq_1 xdut.net6 xdut.net4 $(MASTER) --corner $$corner || exit 1; \
	  $(TAU) $(KIT_NETLIST) sg13g2_dfrbpq_1 xdut.net5 xdut.net2 $(SLAVE) --corner $$corner || exit 1; \
	done

# LOOP TAUS AFTER EXTRACTION
# Each run leaves its figure in build/taus/CELL_LOOP_CORNER.txt for the comparison report.
TAUS := build/taus

taus-extracted: extract
	signoff extract signoff/arden.toml $(KIT_CELLS)
	mkdir -p $(TAUS)
	for corner in typ_1p20V_25C slow_1p08V_125C; do \
	  $(TAU) build/extracted/arden_dfrq_1.spice arden_dfrq_1 xdut.m1 xdut.m2 $(MASTER) --corner $$corner \
	    --out build/latch_tau_extracted > $(TAUS)/arden_dfrq_1_master_$$corner.txt || exit 1; \
	  $(TAU) build/extracted/arden_dfrq_1.spice arden_dfrq_1 xdut.s1 xdut.s2 $(SLAVE) --corner $$corner \
	    --out build/latch_tau_extracted > $(TAUS)/arden_dfrq_1_slave_$$corner.txt || exit 1; \
	  for cell in sg13g2_dfrbpq_1 sg13g2_dfrbp_1; do \
	    outputs="Q"; [ $$cell = sg13g2_dfrbp_1 ] && outputs="Q Q_N"; \
	    $(TAU) build/extracted/$$cell.spice $$cell xdut.net6 xdut.net4 --pins CLK=1 D=0 RESET_B=1 --outputs $$outputs \
	      --corner $$corner --out build/latch_tau_extracted > $(TAUS)/$${cell}_master_$$corner.txt || exit 1; \
	    $(TAU) build/extracted/$$cell.spice $$cell xdut.net5 xdut.net2 --pins CLK=0 D=0 RESET_B=1 --outputs $$outputs \
	      --corner $$corner --out build/latch_tau_extracted > $(TAUS)/$${cell}_slave_$$corner.txt || exit 1; \
	  done; \
	done

# SYNCHRONISERS BESIDE TWO KIT FLIP-FLOPS
# The chains include build/extracted/sg13g2_dfrbpq_1.spice where it lies, so it is extracted first. The taus of
# the chain's first flip-flop are measured in the chain rather than taken from the lone cell, because there its
# Q drives the second D.
CHAINS := sg13g2_dfrbpq_1_chain2 sg13g2_dfrbpq_1_chain2_tied
FIRST_STAGE_LOOPS := build/extracted/arden_sync2_1.spice:arden_sync2_1:m1:m1b:s1:s1b:D=0 \
  build/extracted/arden_rstsync_1.spice:arden_rstsync_1:m1:m1b:s1:s1b \
  build/chain/sg13g2_dfrbpq_1_chain2.spice:sg13g2_dfrbpq_1_chain2:xfirst.net6:xfirst.net4:xfirst.net5:xfirst.net2:D=0 \
  build/chain/sg13g2_dfrbpq_1_chain2_tied.spice:sg13g2_dfrbpq_1_chain2_tied:xfirst.net6:xfirst.net4:xfirst.net5:xfirst.net2

.PHONY: chains compare-taus

chains: venv
	signoff extract signoff/arden.toml sg13g2_dfrbpq_1
	$(PY) -m arden.timing.chain build/extracted/sg13g2_dfrbpq_1.spice --out build/chain

compare-taus: extract chains
	mkdir -p $(TAUS)
	for corner in typ_1p20V_25C slow_1p08V_125C; do for entry in $(FIRST_STAGE_LOOPS); do \
	  set -- $$(echo $$entry | tr : ' '); \
	  $(TAU) $$1 $$2 xdut.$$3 xdut.$$4 --pins CLK=1 $$7 RESET_B=1 --outputs Q --corner $$corner \
	    --out build/latch_tau_extracted > $(TAUS)/$$2_master_$$corner.txt || exit 1; \
	  $(TAU) $$1 $$2 xdut.$$5 xdut.$$6 --pins CLK=0 $$7 RESET_B=1 --outputs Q --corner $$corner \
	    --out build/latch_tau_extracted > $(TAUS)/$$2_slave_$$corner.txt || exit 1; \
	done; done

# CLOCK-TO-Q SLOPE AND PUSH-OUT
# About two CPU-minutes a run, so these stay out of make test
TCQ := $(PY) benches/tcq_slope.py
DFRQ_EXTRACTED := build/extracted/arden_dfrq_1.spice

tcq-slope: extract
	for corner in typ_1p20V_25C slow_1p08V_125C; do for edge in rise fall; do \
	  $(TIME) tcq-slope-$$edge-$$corner -- $(TCQ) tau $(DFRQ_EXTRACTED) arden_dfrq_1 --edge $$edge --corner $$corner \
	    --master xdut.m1 xdut.m2 || exit 1; \
	done; done
	for edge in rise fall; do \
	  $(TIME) setup-push-out-$$edge -- $(TCQ) setup $(DFRQ_EXTRACTED) arden_dfrq_1 --edge $$edge \
	    --corner typ_1p20V_25C || exit 1; \
	done

# SYNCHRONISER LOOP TAUS
# The first stage's jamb latches (m1, s1) and the second stage's transmission-gate latches (tm1, ts1), on the
# schematic and after extraction
sync-taus: cells extract
	for netlists in schematic extracted; do for corner in typ_1p20V_25C slow_1p08V_125C; do \
	  for cell in arden_sync2_1 arden_rstsync_1; do \
	    data=""; [ $$cell = arden_sync2_1 ] && data="D=0"; \
	    for loop in m1:m1b:1 s1:s1b:0 tm1:tm2:1 ts1:ts2:0; do set -- $$(echo $$loop | tr : ' '); \
	      $(TAU) build/$$netlists/$$cell.spice $$cell xdut.$$1 xdut.$$2 --pins CLK=$$3 $$data RESET_B=1 \
	        --outputs Q --corner $$corner --out build/latch_tau/$$netlists/$$cell || exit 1; \
	    done; \
	  done; \
	done; done

# FIRST-STAGE LOOP BUDGET
# Both first-stage loops of each synchroniser at most 68 ps at slow on the schematic, and at most 78 ps after
# extraction, which leaves room under the 84 ps rows for the mismatch spread
BUDGET := $(PY) benches/loop_budget.py

loop-budget: cells extract
	$(TIME) loop-budget -- sh -c 'for view in schematic:68 extracted:78; do \
	  netlists=$${view%:*}; limit=$${view#*:}; \
	  $(BUDGET) build/$$netlists/arden_sync2_1.spice arden_sync2_1 --loops m1:m1b:1 s1:s1b:0 --pins D=0 RESET_B=1 \
	    --outputs Q --corner slow_1p08V_125C --limit $$limit --out build/loop_budget/$$netlists || exit 1; \
	  $(BUDGET) build/$$netlists/arden_rstsync_1.spice arden_rstsync_1 --loops m1:m1b:1 s1:s1b:0 --pins RESET_B=1 \
	    --outputs Q --corner slow_1p08V_125C --limit $$limit --out build/loop_budget/$$netlists || exit 1; \
	done'

# WRITE AND RESET MARGINS
# make test decides the 1.2 margin with one trial per operation and condition (about 3 CPU-minutes for both
# cells); make margin bisects the least width for the report table (about 50 CPU-minutes)
MARGIN := $(PY) benches/margin.py

margin-check: cells
	$(TIME) margin-check-sync2 -- $(MARGIN) build/schematic/arden_sync2_1.spice benches/margin/arden_sync2_1.toml \
	  --decide --out build/margin_check --report build/margin_check/arden_sync2_1.txt
	$(TIME) margin-check-rstsync -- $(MARGIN) build/schematic/arden_rstsync_1.spice benches/margin/arden_rstsync_1.toml \
	  --decide --out build/margin_check --report build/margin_check/arden_rstsync_1.txt

# INPUT PIN CURRENT
# Every input pin of every cell at each input level, clock phase, reset state and stored value, on the
# schematic netlists and on the extracted ones of the drawn cells
pin-current: cells extract
	$(TIME) pin-current -- $(PY) benches/pin_current.py --pairs \
	  $(foreach cell,$(LOGIC_CELLS),build/schematic/$(cell).spice:$(cell)) \
	  $(foreach cell,$(LOGIC_CELLS),build/extracted/$(cell).spice:$(cell))

margin: cells
	$(TIME) margin-sync2 -- $(MARGIN) build/schematic/arden_sync2_1.spice benches/margin/arden_sync2_1.toml \
	  --report build/margin/arden_sync2_1.txt
	$(TIME) margin-rstsync -- $(MARGIN) build/schematic/arden_rstsync_1.spice benches/margin/arden_rstsync_1.toml \
	  --report build/margin/arden_rstsync_1.txt

# BRUTE-FORCE FAILURE WINDOW
# The metastability bench's window on the nominal extracted arden_sync2_1 at slow against a bisection of the
# data offset at 1.0 and 1.4 ns, and the first slave's tau from the window's fall (doc/mismatch.rst)
meta-window: extract
	$(TIME) meta-window -- $(PY) benches/meta_window.py build/extracted/arden_sync2_1.spice --out build/meta_window

stick: venv
	$(PY) -m arden.build --stick $(SYNC_CELLS)

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@grep -vE '^\s*(#|$$)' signoff/pending

# MONTE CARLO, 200 SAMPLES
# the benches of the spec rows through signoff sim, at the corners their rows name; tables to build/mc200
# (the clock-to-Q spread at typ, the metastability benches at typ and slow). A row that fails makes signoff sim
# exit 1 and is kept in the tables; any other exit stops the target. Histograms of clock-to-Q and tau go beside
# the tables as text and SVG.
MC200 := build/mc200
.PHONY: mc200
mc200: views
	mkdir -p $(MC200)
	for bench in sync_tcq rstsync_tcq; do \
	  $(TIME) mc200-$$bench -- signoff sim signoff/arden.toml $$bench --corner typ_1p20V_25C --samples 200 \
	    > $(MC200)/$$bench.txt || exit 1; \
	  cp build/signoff/arden.sim.$$bench/spec/table.md $(MC200)/$$bench.table.md; \
	  cp build/signoff/arden.sim.$$bench/spec/values.csv $(MC200)/$$bench.values.csv; \
	  $(PY) benches/mc_hist.py build/signoff/arden.sim.$$bench/spec/$$bench tcq_ps --bin 2 \
	    --svg $(MC200)/$$bench.tcq.svg > $(MC200)/$$bench.tcq.txt || exit 1; \
	done
	for bench in sync_meta rstsync_meta; do for corner in typ_1p20V_25C slow_1p08V_125C; do \
	  $(TIME) mc200-$$bench-$$corner -- signoff sim signoff/arden.toml $$bench --corner $$corner --samples 200 \
	    --out build/signoff/mc200.$$bench.$$corner > $(MC200)/$$bench.$$corner.txt; status=$$?; \
	  [ $$status -le 1 ] || exit 1; \
	  cp build/signoff/mc200.$$bench.$$corner/spec/table.md $(MC200)/$$bench.$$corner.table.md; \
	  cp build/signoff/mc200.$$bench.$$corner/spec/values.csv $(MC200)/$$bench.$$corner.values.csv; \
	  $(PY) benches/mc_hist.py build/signoff/mc200.$$bench.$$corner/spec/$$bench tau_ps --bin 1 \
	    --svg $(MC200)/$$bench.$$corner.tau.svg > $(MC200)/$$bench.$$corner.tau.txt || exit 1; \
	done; done

# METASTABILITY BESIDE TWO KIT FLIP-FLOPS
# 20 samples of each metastability bench through signoff sim, then the same bench with the same sample headers on
# the kit chains; tables to build/meta_kit. signoff sim exits 1 where a row fails, which is kept.
META_KIT := build/meta_kit
.PHONY: meta-kit
meta-kit: views chains
	mkdir -p $(META_KIT)
	for pair in sync_meta:arden_sync2_1:sg13g2_dfrbpq_1_chain2 rstsync_meta:arden_rstsync_1:sg13g2_dfrbpq_1_chain2_tied; do \
	  set -- $$(echo $$pair | tr : ' '); \
	  for corner in typ_1p20V_25C:1.2 slow_1p08V_125C:1.08; do \
	    name=$${corner%%:*}; vdd=$${corner##*:}; \
	    signoff sim signoff/arden.toml $$1 --corner $$name --samples 20 --out build/signoff/meta20.$$1.$$name \
	      > $(META_KIT)/$$1.$$name.sim.txt; status=$$?; [ $$status -le 1 ] || exit 1; \
	    $(TIME) meta-kit-$$1-$$name -- $(PY) benches/meta_kit.py build/signoff/meta20.$$1.$$name/spec/$$1 $$2 $$3 $$vdd \
	      --out $(META_KIT)/runs.$$name > $(META_KIT)/$$1.$$name.txt || exit 1; \
	  done; \
	done

test: views pytest loop-budget margin-check pin-current meta-window signoff pending

clean:
	rm -rf build/gds build/lef build/schematic build/signoff build/extracted build/characterise build/liberty build/verilog \
	  $(ROWBLOCK)
