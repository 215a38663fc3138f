# Urmux cell library
SHELL := /bin/bash
PYTHON312 ?= $(shell PYENV_VERSION=3.12.1 pyenv which python3.12 2>/dev/null || command -v python3.12)
TOOLS := build/tools
UV := $(TOOLS)/bin/uv
UV_VERSION := 0.13.15
VENV := .venv
PYTHON := $(VENV)/bin/python
CENTRAL_CELLS := urmux_inv_1 urmux_tiehi urmux_tielo urmux_tap urmux_mux2_1 urmux_mux2ptl_1 \
         urmux_fill_1 urmux_fill_2 urmux_fill_4
CELLS := $(CENTRAL_CELLS) urmux_mux2_2 urmux_inv_4 urmux_buf_2 urmux_mux2ptl_2 urmux_mux2tg_1 urmux_ebufn_2 \
         urmux_mux2cpl_1
GDS := $(CELLS:%=build/gds/%.gds)
# the generator: a change elsewhere in urmux/ redraws no cell
SOURCES := urmux/__init__.py urmux/template.py urmux/draw.py urmux/library.py $(wildcard urmux/cells/*.py)

export UV_PYTHON_DOWNLOADS := never

.PHONY: all tools venv gds lef liberty verilog datasheets views check test pinaccess restorer signoff pending clean \
	block-netlists block block-check demo central central-pinaccess library-check study-routability study-ci \
	route kit-reference signoff-kitref study-midpoints sweep-views signoff-sweep

all: gds lef liberty verilog datasheets

tools: $(UV)

# install uv into a venv of its own, so that no uv is needed on PATH
$(UV):
	test -n "$(PYTHON312)" || { echo "make: no python3.12 found; set PYTHON312" >&2; exit 1; }
	"$(PYTHON312)" -m venv $(TOOLS)
	$(TOOLS)/bin/python -m pip install -q --disable-pip-version-check 'uv==$(UV_VERSION)'
	$(UV) --version

venv: $(PYTHON)

$(PYTHON): pyproject.toml | $(UV)
	test -n "$(PYTHON312)" || { echo "make: no python3.12 found; set PYTHON312" >&2; exit 1; }
	$(UV) venv -q --allow-existing --python "$(PYTHON312)" $(VENV)
	VIRTUAL_ENV=$(VENV) $(UV) pip install -q -e '.[test]'
	VIRTUAL_ENV=$(VENV) $(UV) pip install -q --no-deps 'ihp-gdsfactory==2.0.1'
	touch $@

gds: $(GDS)

build/gds/%.gds: $(SOURCES) | $(PYTHON)
	$(PYTHON) -m urmux.library build/gds $*

lef: build/lef/urmux.lef

build/lef/urmux.lef: $(GDS) $(CELLS:%=cells/%.cdl) urmux/lef.py
	$(PYTHON) -m urmux.lef --out $@ $(CELLS)

LIBS := urmux_typ_1p20V_25C urmux_slow_1p08V_125C urmux_slow_1p08V_m40C

liberty: $(LIBS:%=build/lib/%.lib)

$(LIBS:%=build/lib/%.lib) &: $(GDS) $(CELLS:%=cells/%.cdl) $(wildcard urmux/characterize/*.py) build/lef/urmux.lef
	@began=$$SECONDS; $(PYTHON) -m urmux.characterize --out build/lib; status=$$?; echo "characterisation took $$((SECONDS - began)) s"; exit $$status

verilog: build/verilog/urmux.v

build/verilog/urmux.v: build/lib/urmux_typ_1p20V_25C.lib urmux/verilog.py urmux/characterize/cells.py
	$(PYTHON) -m urmux.verilog --lib $< --out $@

# the kit cells of the datasheets, characterised the same way on their extracted layout
KITREF_LIBS := kit_reference_typ_1p20V_25C kit_reference_slow_1p08V_125C

kit-reference: $(KITREF_LIBS:%=build/kitref/lib/%.lib)

$(KITREF_LIBS:%=build/kitref/lib/%.lib) &: $(wildcard urmux/characterize/*.py) urmux/verilog.py signoff/kitref.toml | $(PYTHON)
	@began=$$SECONDS; $(PYTHON) -m urmux.characterize.kitref --out build/kitref/lib; status=$$?; echo "kit reference took $$((SECONDS - began)) s"; exit $$status

# one page per cell, from the committed Liberty, LEF and schematics beside the kit cell by both methods
DATASHEETS := $(CELLS:%=build/doc/cells/%.md)

datasheets: $(DATASHEETS)

$(DATASHEETS) &: $(LIBS:%=lib/%.lib) $(KITREF_LIBS:%=lib/%.lib) lef/urmux.lef $(CELLS:%=cells/%.cdl) urmux/datasheet.py urmux/library.py | $(PYTHON)
	$(PYTHON) -m urmux.datasheet --out build/doc/cells $(CELLS)

# refresh the committed views from a fresh build; the datasheets follow the copied views
views: all kit-reference
	cp build/lef/urmux.lef lef/urmux.lef
	cp $(LIBS:%=build/lib/%.lib) $(KITREF_LIBS:%=build/kitref/lib/%.lib) lib/
	cp build/verilog/urmux.v verilog/urmux.v
	@$(MAKE) --no-print-directory datasheets
	mkdir -p doc/cells
	cp $(DATASHEETS) doc/cells/

# pytest runs as two processes, one per core: the BDD tool's tests with the pin-access probes, and
# the cells' tests, which alone call signoff extract and so share build/extracted within one
# process. Each has its own temporary folder; the first half prints its output when the second ends.
TESTS_BDD := $(wildcard tests/test_bdd.py tests/test_faults.py tests/test_testable.py tests/test_mux4.py \
	tests/test_route.py tests/test_block.py tests/test_study.py tests/test_pending.py tests/test_pinaccess.py)
TESTS_CELLS := $(filter-out $(TESTS_BDD),$(wildcard tests/test_*.py))

test: all
	@began=$$SECONDS; mkdir -p build/pytest; \
	$(PYTHON) -m pytest -q -p no:cacheprovider --basetemp=build/pytest/bdd $(TESTS_BDD) > build/pytest/bdd.out 2>&1 & \
	bdd=$$!; $(PYTHON) -m pytest -q -p no:cacheprovider --basetemp=build/pytest/cells $(TESTS_CELLS); cells=$$?; \
	wait $$bdd; status=$$?; echo "BDD tests:"; cat build/pytest/bdd.out; \
	echo "pytest took $$((SECONDS - began)) s (cells: exit $$cells, BDD: exit $$status)"; \
	test $$cells -eq 0 -a $$status -eq 0

pinaccess: gds
	$(PYTHON) -m urmux.pinaccess --pending signoff/pending $(CELLS)

restorer: all
	@began=$$SECONDS; $(PYTHON) -m urmux.restorer; status=$$?; echo "restorer margins took $$((SECONDS - began)) s"; exit $$status

signoff: all demo
	@began=$$SECONDS; signoff run signoff/urmux.toml; status=$$?; echo "signoff run urmux took $$((SECONDS - began)) s"; exit $$status

signoff-kitref: kit-reference
	@began=$$SECONDS; signoff run signoff/kitref.toml; status=$$?; echo "signoff run kitref took $$((SECONDS - began)) s"; exit $$status

# generator sweep: the variants of urmux/sweep.py with their LEF and schematics, beside the tap that
# signoff/sweep.toml takes from the library
SWEEP_STAMP := build/sweep/.drawn

sweep-views: $(SWEEP_STAMP)

$(SWEEP_STAMP): $(SOURCES) urmux/variant.py urmux/sweep.py urmux/lef.py urmux/pinaccess.py $(wildcard cells/templates/*.cdl) | $(PYTHON)
	@began=$$SECONDS; rm -rf build/sweep && $(PYTHON) -m urmux.sweep --out build/sweep; status=$$?; \
	echo "sweep views took $$((SECONDS - began)) s"; exit $$status
	touch $@

signoff-sweep: sweep-views build/gds/urmux_tap.gds
	@began=$$SECONDS; signoff run signoff/sweep.toml; status=$$?; echo "signoff run sweep took $$((SECONDS - began)) s"; exit $$status

# routed block: netlists from block.toml, ORFS on flow/platform, then the routed checks. The
# central block bdd_central is the default; make demo routes bdd_demo, which uses every row cell.
BLOCK := bdd_central
BLOCK_DIR := build/block/$(BLOCK)
BLOCK_WORK := $(BLOCK_DIR)/work
BLOCK_RESULTS := $(BLOCK_WORK)/results/urmux/$(BLOCK)/base
BLOCK_NETLISTS := $(BLOCK_DIR)/netlist/$(BLOCK).v
# The block is routed with the committed LEF and typical Liberty, which the sign-off judges, and
# the GDS of its own cells, so that the central stage builds and characterises no other cell.
BLOCK_CELLS := $(if $(filter bdd_central,$(BLOCK)),$(CENTRAL_CELLS),$(CELLS))
BLOCK_GDS := $(BLOCK_CELLS:%=build/gds/%.gds)
BLOCK_LEF := lef/urmux.lef
BLOCK_LIB := lib/urmux_typ_1p20V_25C.lib
NUM_CORES ?= 2
ORFS_VARIABLES = DESIGN_CONFIG=$(abspath flow/$(BLOCK)/config.mk) PLATFORM=urmux \
	PLATFORM_DIR=$(abspath flow/platform) WORK_HOME=$(abspath $(BLOCK_WORK)) \
	FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(NUM_CORES) BLOCK_NETLISTS=$(abspath $(BLOCK_DIR)/netlist) \
	SC_LEF=$(abspath $(BLOCK_LEF)) LIB_FILES=$(abspath $(BLOCK_LIB)) GDS_FILES="$(abspath $(BLOCK_GDS))"

block-netlists: $(BLOCK_NETLISTS)

$(BLOCK_NETLISTS): flow/$(BLOCK)/block.toml $(wildcard tests/cases/bdd/*.eqn urmux/bdd/*.py) urmux/cli.py urmux/block.py | $(PYTHON)
	$(PYTHON) -m urmux.block netlists $< --out $(BLOCK_DIR)/netlist

block: $(BLOCK_DIR)/6_final.gds

# ORFS runs in a folder of its own, with the machine's PDK variable and this make's flags removed
$(BLOCK_DIR)/6_final.gds: $(BLOCK_NETLISTS) $(wildcard flow/platform/* flow/$(BLOCK)/*) $(BLOCK_LEF) $(BLOCK_LIB) $(BLOCK_GDS)
	test -n "$(FLOW_HOME)" || { echo "make: FLOW_HOME is not set" >&2; exit 1; }
	rm -rf $(BLOCK_WORK) $(BLOCK_DIR)/6_final.*
	mkdir -p $(BLOCK_WORK)
	@began=$$SECONDS; cd $(BLOCK_WORK) && env -u PDK -u MAKEFLAGS -u MFLAGS -u MAKEOVERRIDES -u MAKELEVEL \
	  make -f $(FLOW_HOME)/Makefile $(ORFS_VARIABLES) $(ORFS_EXTRA) finish > flow.log 2>&1 \
	  || { tail -40 flow.log; echo "make: ORFS failed on $(BLOCK), see $(BLOCK_WORK)/flow.log" >&2; exit 1; }; \
	  echo "ORFS flow of $(BLOCK) took $$((SECONDS - began)) s on $(NUM_CORES) cores" | tee -a flow.log
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.def $(BLOCK_RESULTS)/6_final.v $(BLOCK_DIR)/
	cp $(BLOCK_RESULTS)/6_final.gds $(BLOCK_DIR)/6_final.gds

block-check: $(BLOCK_DIR)/6_final.gds
	$(PYTHON) -m urmux.block figures flow/$(BLOCK)/block.toml --work $(BLOCK_WORK) --out $(BLOCK_DIR)/figures.md
	$(PYTHON) -m urmux.block check flow/$(BLOCK)/block.toml --netlist $(BLOCK_DIR)/6_final.v \
	  --lib $(BLOCK_LIB) --work $(BLOCK_DIR)/simulation --odb $(BLOCK_DIR)/6_final.odb

demo: all
	@$(MAKE) --no-print-directory block-check BLOCK=bdd_demo

# place and route a mapped netlist on flow/platform, check it and judge it with signoff, in
# build/block/NAME (NAME defaults to DESIGN)
UTIL ?= 70

ROUTE_OPTIONS = $(strip --design $(DESIGN) $(if $(NAME),--name $(NAME)) $(if $(EQN),--eqn $(EQN)) \
	$(if $(CORE),--core $(CORE) --die $(DIE),--util $(UTIL)) $(if $(DENSITY_ADDON),--density-addon $(DENSITY_ADDON)) \
	$(if $(ROUTE_PLATFORM),--platform $(ROUTE_PLATFORM)) $(foreach setting,$(ROUTE_SET),--set $(setting)) \
	$(if $(CONFIG),--config $(CONFIG)) --cores $(NUM_CORES))

route: all
	@test -n "$(NETLIST)" -a -n "$(DESIGN)" || { echo "make route: give NETLIST=FILE... and DESIGN=TOP" >&2; exit 2; }
	$(PYTHON) -m urmux.route $(NETLIST) $(ROUTE_OPTIONS)

pending:
	@echo "signoff/pending:"; cat signoff/pending

# central stage: the central cells, their pin access and their routed block, judged by the
# configuration that lists only them, before any other cell is built
CENTRAL_CHECKS := drc,abutment,lvs,lef,original,routed

central: central-pinaccess block-check
	@began=$$SECONDS; signoff run signoff/central.toml --only $(CENTRAL_CHECKS); status=$$?; echo "central stage sign-off took $$((SECONDS - began)) s"; exit $$status

central-pinaccess: $(CENTRAL_CELLS:%=build/gds/%.gds)
	$(PYTHON) -m urmux.pinaccess --pending signoff/pending $(CENTRAL_CELLS)

# between-point study: every table's midpoints simulated against its interpolation
study-midpoints: all
	@began=$$SECONDS; $(PYTHON) -m urmux.characterize.midpoints; status=$$?; echo "midpoint study took $$((SECONDS - began)) s"; exit $$status

# routability study: every point of flow/study/study.toml, or in CI the small netlist's point
# nearest 70% achieved in each style, each ORFS run single-threaded
STUDY_JOBS ?= 3
CI_STUDY_JOBS ?= 2

study-routability: all
	@began=$$SECONDS; $(PYTHON) -m urmux.study sweep --jobs $(STUDY_JOBS); status=$$?; echo "routability study took $$((SECONDS - began)) s"; exit $$status

study-ci: all
	@began=$$SECONDS; $(PYTHON) -m urmux.study ci --jobs $(CI_STUDY_JOBS); status=$$?; echo "routability CI points took $$((SECONDS - began)) s"; exit $$status

# The second stage is a make of its own, so that no target of it starts before the central
# stage has passed, even under -j.
check: central
	@$(MAKE) --no-print-directory library-check

library-check: pinaccess study-ci test restorer signoff signoff-kitref signoff-sweep

clean:
	rm -rf build
