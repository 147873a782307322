# ratioweight-cells: every catalogue cell, its views, then `signoff run`.
# Each variable has its default here; set any on the command line,
# e.g. `make cells JOBS=2` or `make drc SIGNOFF_FLAGS=-v`.

# Python 3.11 or newer with klayout.db: runs the package, scripts/make_lef.py and pytest.
PYTHON ?= python3
# KLayout binary that runs scripts/make_cell.py in batch (-zz).
KLAYOUT ?= klayout
# The sign-off command; the project needs it and does not ship it.
SIGNOFF ?= signoff
# Sign-off configuration of the library; it includes the locked limits file.
CONFIG ?= signoff/ratioweight.toml
# Extra flags for `signoff run`, such as -v (passed items too) or -j 2.
SIGNOFF_FLAGS ?=
# Folder of what make builds (GDS, LEF, device cache); never committed. Sign-off reads
# the paths that $(CONFIG) names and writes its own under build/.
BUILD ?= build
# Characterisation corners, as named in signoff/ratioweight.limits.toml.
CORNERS ?= typ slow
# Corner whose Liberty gives the Verilog models' specify delays (one of CORNERS).
VERILOG_CORNER ?= typ
# Parallel jobs of the per-cell rules (cells, lef) and the block flow's NUM_CORES.
JOBS ?= $(shell nproc 2>/dev/null || echo 2)
# OpenROAD-flow-scripts (its flow/ folder), which `make block` runs on block/config.mk.
FLOW_HOME ?= /opt/orfs/flow
# The kit's standard-cell Liberty of each corner, beside ours in the block's timing.
KIT_LIB_typ ?= $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_LIB_slow ?= $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib

# Library cell names, one a line from ratioweight/catalogue.py; the row cells among them,
# and the cells with logic (characterised, with Liberty and Verilog; capnet has none).
CELLS := $(shell $(PYTHON) -m ratioweight.catalogue)
CATALOGUE_STATUS := $(.SHELLSTATUS)
ROW_CELLS := $(shell $(PYTHON) -m ratioweight.catalogue --row)
LOGIC_CELLS := $(shell $(PYTHON) -m ratioweight.catalogue --logic)

# Everything a cell's layout is made from.
SOURCES := $(shell find ratioweight -name '*.py') scripts/make_cell.py
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef)
LIBS := $(CORNERS:%=$(BUILD)/lib/ratioweight_%.lib)
CHAR_SOURCES := $(shell find ratioweight/char -name '*.py')
LIB_STAMP := $(BUILD)/lib/.made
BLOCK_DIR := $(BUILD)/block
FLOW_RESULTS := $(BLOCK_DIR)/flow/results/ihp-sg13g2/colbus/base

SIGNOFF_RUN = $(strip $(SIGNOFF) run $(CONFIG) $(SIGNOFF_FLAGS))
PYTEST_RUN = $(PYTHON) -m pytest -q tests

# Runs the command in variable $(2), then prints "time $(1): N s"; keeps its exit status.
define timed
echo '$($(2))'; t0=$$(date +%s); $($(2)); rc=$$?; \
echo "time $(1): $$(( $$(date +%s) - t0 )) s"; exit $$rc
endef

.DEFAULT_GOAL := all
.DELETE_ON_ERROR:
.PHONY: all deps catalogue cells gds lef lef-views lef-commit drc lvs pex lib lib-commit block block-commit signoff study test clean help

# Top-level targets run one after another (sign-off runs share one report folder);
# only the per-cell rules, in the sub-makes of cells and lef, run in parallel.
ifndef PER_CELL
.NOTPARALLEL:
endif

all: deps cells lef lib block signoff

# The package (editable) and pytest, into $(PYTHON).
deps:
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install -q -e '.[test]'

catalogue:
	@test "$(CATALOGUE_STATUS)" = 0 && test -n "$(strip $(CELLS))" || \
	  { echo "make: '$(PYTHON) -m ratioweight.catalogue' gave no cells (exit $(CATALOGUE_STATUS))" >&2; exit 1; }

cells: catalogue
	$(MAKE) --no-print-directory -j$(JOBS) PER_CELL=1 gds
	$(PYTHON) -m ratioweight.dev report

gds: $(GDS)
	@:

$(GDS): $(BUILD)/gds/%.gds: $(SOURCES)
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r scripts/make_cell.py -rd cell=$* -rd out=$(BUILD)/
	@test -s $@ || { echo "make: scripts/make_cell.py wrote no $@" >&2; exit 1; }

lef: cells
	$(MAKE) --no-print-directory -j$(JOBS) PER_CELL=1 lef-views

lef-views: $(LEF)
	@:

$(LEF): $(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds scripts/make_lef.py $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) scripts/make_lef.py $* $< $@
	@test -s $@ || { echo "make: scripts/make_lef.py wrote no $@" >&2; exit 1; }

# The committed abstracts; sign-off's [[rebuilt]] compares lef/ with $(BUILD)/lef/.
lef-commit: lef
	@mkdir -p lef
	cp $(LEF) lef/

drc: lef
	$(SIGNOFF_RUN) --only drc,abutment

lvs: lef
	$(SIGNOFF_RUN) --only lvs

pex: cells
	$(SIGNOFF) extract $(CONFIG)

# ngspice characterisation at each corner of `signoff extract`'s netlists ($(BUILD)/char/CORNER/CELL.json),
# one Liberty library a corner, then the Verilog models from the $(VERILOG_CORNER) library.
# The stamp keeps `make test` from characterising again when nothing it reads has changed.
lib: cells $(LIB_STAMP)

$(LIB_STAMP): $(GDS) $(CHAR_SOURCES) $(CONFIG) signoff/ratioweight.limits.toml
	$(SIGNOFF) extract $(CONFIG)
	$(PYTHON) -m ratioweight.char --corners $(CORNERS) --cells $(LOGIC_CELLS) --jobs $(JOBS) \
	  --out $(BUILD)/char
	@mkdir -p $(BUILD)/lib $(BUILD)/verilog
	set -e; for corner in $(CORNERS); do \
	  $(PYTHON) -m ratioweight.char.liberty --corner $$corner --char $(BUILD)/char \
	    --cells $(LOGIC_CELLS) --out $(BUILD)/lib/ratioweight_$$corner.lib; \
	done
	$(PYTHON) -m ratioweight.char.verilog $(BUILD)/lib/ratioweight_$(VERILOG_CORNER).lib \
	  --cells $(LOGIC_CELLS) --out $(BUILD)/verilog/
	@touch $@

# The committed Liberty and Verilog models; sign-off's [[rebuilt]] compares them with $(BUILD).
lib-commit: lib
	@mkdir -p lib cells
	cp $(LIBS) lib/
	cp $(LOGIC_CELLS:%=$(BUILD)/verilog/%.v) cells/

# OpenSTA on the routed block at corner $(1), the kit's Liberty beside ours; the report's last line
# gives the worst setup and hold slack.
block_sta = RW_CORNER=$(1) RW_ROW_CELLS="$(ROW_CELLS)" RW_LIBS="$(KIT_LIB_$(1)) $(BUILD)/lib/ratioweight_$(1).lib" RW_NETLIST=$(BLOCK_DIR)/6_final.v RW_SDC=$(BLOCK_DIR)/6_final.sdc RW_SPEF=$(BLOCK_DIR)/6_final.spef sta -no_init -exit block/sta.tcl > $(BLOCK_DIR)/sta_$(1).txt 2>&1 && tail -1 $(BLOCK_DIR)/sta_$(1).txt

# The colbus block (block/): every row cell's views must be in $(BUILD) already (make cells
# lef lib); then Yosys elaborates block/colbus.v, OpenROAD-flow-scripts places and routes it
# ($(BLOCK_DIR)/flow, its log $(BLOCK_DIR)/flow.log), the final netlist is checked again,
# OpenSTA times it at each corner and OpenROAD reads its size; $(BLOCK_DIR)/block.md
# gathers them (make block-commit copies it to doc/block.md). Sign-off's [routed] reads
# $(BLOCK_DIR)/6_final.odb and .gds.
block: catalogue
	$(PYTHON) -m ratioweight.block views --build $(BUILD) --corners $(CORNERS)
	@mkdir -p $(BLOCK_DIR)/final
	RW_LIBS="$(KIT_LIB_typ) $(BUILD)/lib/ratioweight_typ.lib" RW_VERILOG=block/colbus.v \
	  RW_TOP=colbus RW_OUT=$(BLOCK_DIR) yosys -q -l $(BLOCK_DIR)/elaborate.log -c block/elaborate.tcl
	$(PYTHON) -m ratioweight.block netlist $(BLOCK_DIR)/colbus_elab.json --check $(BLOCK_DIR)/colbus_check.txt
	rm -rf $(BLOCK_DIR)/flow $(BLOCK_DIR)/6_final.*
	@echo 'flow: $(FLOW_HOME)/Makefile on block/config.mk, log in $(BLOCK_DIR)/flow.log'
	@t0=$$(date +%s); env MAKEFLAGS= MFLAGS= $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(abspath block/config.mk) WORK_HOME=$(abspath $(BLOCK_DIR)/flow) \
	  RW_BUILD=$(abspath $(BUILD)) RW_ROW_CELLS="$(ROW_CELLS)" NUM_CORES=$(JOBS) \
	  > $(BLOCK_DIR)/flow.log 2>&1; rc=$$?; \
	  echo "time flow: $$(( $$(date +%s) - t0 )) s, exit $$rc, NUM_CORES $(JOBS)" | tee $(BLOCK_DIR)/flow_time.txt; \
	  if [ $$rc -ne 0 ]; then tail -40 $(BLOCK_DIR)/flow.log; exit $$rc; fi
	cp $(addprefix $(FLOW_RESULTS)/6_final.,odb gds v sdc spef) $(BLOCK_DIR)/
	RW_LIBS="$(KIT_LIB_typ) $(BUILD)/lib/ratioweight_typ.lib" RW_VERILOG=$(BLOCK_DIR)/6_final.v \
	  RW_TOP=colbus RW_OUT=$(BLOCK_DIR)/final yosys -q -l $(BLOCK_DIR)/final/elaborate.log -c block/elaborate.tcl
	$(PYTHON) -m ratioweight.block netlist $(BLOCK_DIR)/final/colbus_elab.json --check $(BLOCK_DIR)/final/colbus_check.txt
	$(foreach c,$(CORNERS),$(call block_sta,$(c)) && ) true
	RW_ODB=$(BLOCK_DIR)/6_final.odb openroad -no_init -no_splash -exit block/size.tcl > $(BLOCK_DIR)/size.txt 2>&1
	$(PYTHON) -m ratioweight.block report --block $(BLOCK_DIR) --corners $(CORNERS) --out $(BLOCK_DIR)/block.md

# The committed report of the block (doc/block.md).
block-commit:
	cp $(BLOCK_DIR)/block.md doc/block.md

signoff: lef lib
	@$(call timed,signoff,SIGNOFF_RUN)

# doc/study.md from minnick.py's table and the capnet_coupling figures of the last
# `signoff run` (its folder under $(BUILD)/signoff); run `make signoff` first.
# doc/study.md from the last `signoff run`; STUDY_RUN names the commit that run was made on
# (default: the checkout's).
STUDY_RUN ?=
study:
	$(PYTHON) -m ratioweight.study --signoff $(BUILD)/signoff/ratioweight --gds $(BUILD)/gds/capnet.gds --out doc/study.md $(if $(STUDY_RUN),--run $(STUDY_RUN))

test: deps lef lib
	@$(call timed,pytest,PYTEST_RUN)
	@$(call timed,signoff,SIGNOFF_RUN)

clean:
	test -n '$(strip $(BUILD))' && rm -rf -- '$(strip $(BUILD))'

help:
	@echo 'make            deps, cells, lef, lib, block, then signoff run whole'
	@echo 'make deps       pip install -e .[test] into $(PYTHON)'
	@echo 'make cells      $(BUILD)/gds/CELL.gds for: $(CELLS)'
	@echo 'make lef        $(BUILD)/lef/CELL.lef; make lef-commit copies them to lef/'
	@echo 'make drc lvs    signoff run --only drc,abutment / --only lvs'
	@echo 'make pex        signoff extract: $(BUILD)/extracted/CELL.spice'
	@echo 'make lib        pex, ngspice characterisation at $(CORNERS) into $(BUILD)/char, then'
	@echo '                $(BUILD)/lib/ratioweight_CORNER.lib and, from the $(VERILOG_CORNER) one, $(BUILD)/verilog/CELL.v'
	@echo 'make lib-commit copies them to lib/ and cells/'
	@echo 'make block      the colbus block from the views in $(BUILD) (make cells lef lib first): Yosys,'
	@echo '                OpenROAD-flow-scripts, OpenSTA at $(CORNERS); $(BLOCK_DIR)/block.md; make block-commit'
	@echo 'make signoff    signoff run $(CONFIG), whole'
	@echo 'make study      doc/study.md from minnick.py and the last signoff run'
	@echo 'make test       pytest, then signoff run whole'
	@echo 'make clean      removes $(BUILD)'
