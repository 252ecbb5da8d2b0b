# EMBER-SCALP: `make` characterises the channel at tt with the trim procedure, `make test` is CI's test command

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL_BENCHES := ac tran power ota stab

.PHONY: all characterise setup netlists layout layout-ota layout-pseudo layout-settle layout-caps layout-core layout-dac layout-cmref layout-chan gmid unit signoff test crossings channel-crossings long-runs layout-png plots clean

all: characterise

setup:
	@command -v ngspice >/dev/null || { apt-get update && apt-get install -y ngspice; }
	@command -v magic >/dev/null || { apt-get update && apt-get install -y magic; }
	@command -v iverilog >/dev/null || { apt-get update && apt-get install -y iverilog; }
	@command -v verilator >/dev/null || { apt-get update && apt-get install -y verilator; }
	@command -v openvaf >/dev/null || { echo "error: openvaf is not installed"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "error: the signoff command is not installed"; exit 1; }
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest

# generated netlists, typed out by their committed scripts; the macro's LVS schematic is the
# top without its estimated wire loads (the cw lines), which the layout draws
netlists:
	$(PYTHON) circuit/ember_ota_gen.py
	$(PYTHON) circuit/ember_dac_gen.py
	$(PYTHON) circuit/ember_cmref_gen.py
	@mkdir -p build/netlists
	sed -e '/^cw/d' -e 's#^\.include #.include ../../circuit/#' circuit/ember_chan.spice > build/netlists/ember_chan.spice

# drawn core: one Magic script a leaf, then ember_core, each run in build/layout; GDS goes to build/gds
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
define magic_cell
	@command -v magic >/dev/null || { echo "error: magic is not installed"; exit 1; }
	@mkdir -p build/layout build/gds
	@test -f layout/$(1).tcl || { echo "error: layout/$(1).tcl is missing"; exit 1; }
	@echo "== magic layout/$(1).tcl"
	@rm -f build/gds/$(1).gds
	@(cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/$(1).tcl </dev/null \
	  > $(1).log 2>&1) || { tail -20 build/layout/$(1).log; exit 1; }
	@test -s build/gds/$(1).gds || { tail -20 build/layout/$(1).log; echo "error: no GDS for $(1)"; exit 1; }
endef

layout: $(addprefix layout-,ota pseudo settle caps core dac cmref chan)

layout-ota:
	$(call magic_cell,ember_ota)
layout-pseudo:
	$(call magic_cell,ember_pseudo)
layout-settle:
	$(call magic_cell,ember_settle)
layout-caps:
	$(call magic_cell,ember_caps)
layout-core: layout-ota layout-pseudo layout-settle layout-caps
	$(call magic_cell,ember_core)
layout-dac:
	$(call magic_cell,ember_dac)
layout-cmref:
	$(call magic_cell,ember_cmref)
layout-chan: layout-core layout-dac layout-cmref
	$(call magic_cell,ember_chan)

gmid:
	$(PYTHON) gmid/gmid.py

characterise: setup netlists layout
	$(SIGNOFF) sim signoff/ember.toml trim --corner tt
	@for bench in $(CHANNEL_BENCHES); do $(SIGNOFF) sim signoff/ember.toml $$bench --corner tt || exit 1; done

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlists layout lef model
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: signoff unit

clean:
	rm -rf build

# the trim register's three benches (Verilator, Icarus, the write into the model), in build/logic
.PHONY: logic
logic:
	$(PYTHON) bench/logic/bench.py --dir build/logic

# crossings of the ranges on each block's own testbench, outside CI; results go to build/crossings.txt
CROSSINGS := ss_cold ff_hot_low ss_passives_low ff_passives_high
BLOCK_BENCHES := blk_ota blk_dac blk_cmref blk_pseudo blk_settle blk_caps blk_core
crossings: setup netlists layout
	@mkdir -p build
	@: > build/crossings.txt
	@for corner in $(CROSSINGS); do for bench in $(BLOCK_BENCHES); do \
	  $(SIGNOFF) sim bench/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out build/crossings/$$bench.$$corner 2>&1 | grep "^$$bench" | tee -a build/crossings.txt; \
	done; done

# the whole channel at the crossings of the ranges, outside CI; the table goes to doc/channel_crossings.rst
channel-crossings: setup netlists layout
	$(PYTHON) bench/chan_crossings.py

# longer runs (mismatch trims, f_low with 100 samples, f_H held over temperature), outside CI;
# the table goes to doc/long_runs.rst
long-runs: setup netlists layout
	$(PYTHON) bench/long_runs.py

# picture of the drawn core for the README, from its GDS, with KLayout's Python module
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) doc/layout_png.py

# main curves at tt for the README, written to doc/plots by doc/plots.py
plots: setup netlists layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py

# trim register through the stock OpenROAD flow on sky130hd, into build/flow
.PHONY: flow flow-png
flow:
	@test -f "$(FLOW_HOME)/Makefile" || { echo "error: FLOW_HOME does not point at OpenROAD-flow-scripts"; exit 1; }
	flow/run.sh build/flow

# picture of the routed trim register for the datasheet, from the flow's GDS
flow-png: flow
	$(PYTHON_EXE) doc/trimreg_png.py

# Verilog-A model of the channel, compiled for ngspice's OSDI loader
.PHONY: model model-defaults model-records
model: build/model/ember_chan.osdi

build/model/ember_chan.osdi: model/ember_chan.va model/ember_chan_defaults.vams
	@command -v openvaf >/dev/null || { echo "error: openvaf is not installed"; exit 1; }
	@mkdir -p build/model
	openvaf model/ember_chan.va -o $@

# the model's default parameters, from the model bench's block runs at tt
model-defaults: setup model netlists layout
	rm -rf build/model/tt
	$(SIGNOFF) sim signoff/ember.toml model --corner tt --samples 0 --out build/model/tt
	$(PYTHON) model/bench.py --write-defaults model/ember_chan_defaults.vams \
	  --params build/model/tt/spec/model/tt/model_params.json

# the model's longer records (THD and DC shift against amplitude) at tt and ff_hot, into doc/model_records.rst
model-records: setup model netlists layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) model/records.py

# the datasheet's runs at the four corners, outside CI: doc/datasheet_results.rst, the model's
# long records (doc/model_records.rst), and the curves in doc/plots
.PHONY: datasheet
datasheet: setup netlists layout model
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) bench/datasheet.py
	$(PYTHON) model/records.py
	$(PYTHON) doc/datasheet_plots.py

# the model bench at the 40 crossings of process, supply, temperature and passives, outside CI;
# the table goes to doc/model_crossings.rst
.PHONY: model-crossings thd-settled lef
model-crossings: setup model netlists layout
	$(PYTHON) model/crossings.py

# THD of the extracted channel at ss_hot and ff_hot once its mean has settled, beside the model's,
# outside CI; the table goes to doc/thd_settled.rst
thd-settled: setup model netlists layout
	$(PYTHON) bench/thd_settled.py

# the macro's abstract for an integrator, written by Magic into build/lef
lef: layout-chan
	@mkdir -p build/lef
	@(cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/ember_chan_lef.tcl </dev/null \
	  > ember_chan_lef.log 2>&1) || { tail -20 build/layout/ember_chan_lef.log; exit 1; }
	@test -s build/lef/ember_chan.lef || { tail -20 build/layout/ember_chan_lef.log; echo "error: no LEF for ember_chan"; exit 1; }

# wire loads of the macro's own nets (ib, vbn, vcm) for circuit/ember_chan.spice, and the
# coupling of the bias wiring onto xp and xn, from the extracted macro and its leaves
.PHONY: wire-loads
wire-loads: netlists layout
	$(PYTHON) layout/top_wire_loads.py
