# Colshape build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := sampler cdac nscore srlatch
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SCHEMATICS := $(wildcard cells/*.sch cells/*.sym)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
SHELL := /bin/bash

.PHONY: all netlists gds rtl sim test pytest signoff tolerance records clean

all: netlists rtl gds

netlists: $(NETLISTS)

# netlist one block with its subblocks
build/netlist/%.spice: cells/%.sch $(SCHEMATICS) cells/xschemrc
	@mkdir -p build/netlist build/home/.xschem
	HOME=$(CURDIR)/build/home xschem --rcfile cells/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	$(PYTHON) benches/check_netlist.py $@ $*

gds: build/gds/nscore.gds

# draw the core in Magic
build/gds/nscore.gds: layout/nscore.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/nscore.tcl < /dev/null > build/gds/nscore.log 2>&1
	@grep '^nscore:' build/gds/nscore.log || true
	@test -f $@ || (tail -20 build/gds/nscore.log; exit 1)

rtl: build/rtl/sar_control.vvp build/rtl/sar_control_tb.vvp build/rtl/sar_control_reset_tb.vvp

# kit's functional models of the standard cells that the logic instantiates
# Icarus elaborates only the cells in use, and the timing models need delayed nets that it does not drive.
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
CELL_FLAGS := -DFUNCTIONAL -DUNIT_DELAY=

$(CELL_MODELS):
	@echo "missing the kit's cell model $@, check PDK_ROOT"; exit 1

# compile the logic for d_cosim
# The ivlng shim takes the first top-level module, so name the wrapper.
build/rtl/sar_control.vvp: rtl/sar_control.sv rtl/sar_control_cosim.sv $(CELL_MODELS)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall $(CELL_FLAGS) -s sar_control_cosim -o $@ $^

# compile the logic testbenches
build/rtl/%_tb.vvp: rtl/sar_control.sv tests/rtl/%_tb.sv $(CELL_MODELS)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall $(CELL_FLAGS) -s $*_tb -o $@ $^

# add the frame model to the logic bench
build/rtl/sar_control_tb.vvp: tests/rtl/sar_frame_model.sv

sim: all
	$(PYTHON) benches/make_sim.py

pytest:
	$(PYTHON) -m pytest -q tests

# run the drawn blocks on one core beside the converter
# The converter's run is hours of CPU and the blocks' runs are minutes, so they share its cores.
MAIN_CONFIG := signoff/colshape.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: all
	@set -o pipefail; pids=""; \
	for config in $(SIDE_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run -j 1 $$config, beside $(MAIN_CONFIG)"; \
	  (signoff run -j 1 $$config 2>&1 | sed -u "s/^/$$name: /") & pids="$$pids $$!"; \
	done; \
	echo "signoff run $(MAIN_CONFIG)"; \
	status=0; signoff run $(MAIN_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	exit $$status

test: all pytest signoff
	@echo "pending items:"; cat signoff/pending

# block benches at the crossing corners, outside CI
CROSSINGS_JOBS ?= 4
CROSSINGS_COMMIT ?= $(shell git describe --always --dirty 2>/dev/null)

.PHONY: crossings agreement-record agreement-pool

crossings: all
	$(PYTHON) crossings/run.py --jobs $(CROSSINGS_JOBS) --commit "$(CROSSINGS_COMMIT)"

clean:
	rm -rf build

# compare every comparator deck at a tenth of its reltol and half its step
tolerance: all
	$(PYTHON) tolerance/run.py

# long model records, outside CI, from the model bench's parameters at tt and at the worst corner
WORST_PARAMETERS ?= doc/records/parameters_worst.toml
RECORDS_JOBS ?= 2

records:
	$(PYTHON) -m model.records all --output doc/records --parameters doc/records/parameters_tt.toml
	$(PYTHON) -m model.records spectrum --output doc/records/worst --parameters $(WORST_PARAMETERS)
	$(PYTHON) -m model.weight_spread --parameters $(WORST_PARAMETERS) \
	  --reference doc/records/parameters_tt.toml --output doc/records --jobs $(RECORDS_JOBS)

# whole converter against the model at tt, outside CI: four runs side by side on coherent sines
# (bin:phase in degrees), one core each, then one record that pools them
# A run shorter than 256 samples checks the tooling only and writes its record under build/.
AGREEMENT_SAMPLES ?= 256
AGREEMENT_RUNS ?= 1:0 2:0 3:0 1:90
AGREEMENT_OUT ?= build/agreement/samples$(AGREEMENT_SAMPLES)
AGREEMENT_RECORD ?= $(if $(filter 256,$(AGREEMENT_SAMPLES)),doc/records/agreement.md,$(AGREEMENT_OUT)/agreement_$(AGREEMENT_SAMPLES).md)
AGREEMENT_FOLDERS = $(foreach run,$(AGREEMENT_RUNS),$(AGREEMENT_OUT)/bin$(word 1,$(subst :, ,$(run)))_phase$(word 2,$(subst :, ,$(run))))

agreement-record: all
	mkdir -p $(AGREEMENT_OUT)
	status=0; pids=; \
	for run in $(AGREEMENT_RUNS); do \
	  bin=$${run%%:*}; phase=$${run#*:}; folder=$(AGREEMENT_OUT)/bin$${bin}_phase$${phase}; \
	  signoff sim agreement/agreement.toml record --corner tt --samples 0 -j 1 \
	    -D samples=$(AGREEMENT_SAMPLES) -D bin=$$bin -D phase=$$phase --out $$folder \
	    > $$folder.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	if [ $$status -ne 0 ]; then echo "agreement-record: a run failed, see $(AGREEMENT_OUT)/*.log"; exit 1; fi
	$(MAKE) agreement-pool

# pool the four runs' folders into the record, without simulating again
agreement-pool:
	$(PYTHON) agreement/record.py pool --samples $(AGREEMENT_SAMPLES) --record $(AGREEMENT_RECORD) \
	  $(AGREEMENT_FOLDERS)

# comparator noise S-curve at tt, ss_cold and ff_hot, outside CI
NOISE_COMMIT ?= $(shell git describe --always --dirty 2>/dev/null)

.PHONY: noise

noise: all
	$(PYTHON) noise/run.py --commit "$(NOISE_COMMIT)"

# gain and offset of the core over many mismatch seeds at tt and ss_cold, outside CI
# One section of the record for each design run (GAIN_SPREAD_SECTION), the others kept.
GAIN_SPREAD_SAMPLES ?= 40
GAIN_SPREAD_JOBS ?= 8
GAIN_SPREAD_SECTION ?= core
GAIN_SPREAD_TITLE ?= The core
GAIN_SPREAD_OUT ?= build/gain_spread/$(GAIN_SPREAD_SECTION)
GAIN_SPREAD_COMMIT ?= $(shell git describe --always --dirty 2>/dev/null)
GAIN_SPREAD_CORNERS ?= tt ss_cold
GAIN_SPREAD_FLAGS ?=

.PHONY: gain-spread

gain-spread: all
	$(PYTHON) spread/run.py --samples $(GAIN_SPREAD_SAMPLES) --jobs $(GAIN_SPREAD_JOBS) \
	  --corners $(GAIN_SPREAD_CORNERS) $(GAIN_SPREAD_FLAGS) \
	  --section $(GAIN_SPREAD_SECTION) --title "$(GAIN_SPREAD_TITLE)" --out $(GAIN_SPREAD_OUT) \
	  --commit "$(GAIN_SPREAD_COMMIT)"
