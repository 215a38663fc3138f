# Urmux cell library
SHELL := /bin/bash
PYTHON312 ?= $(shell PYENV_VERSION=3.12.1 pyenv which python3.12 2>/dev/null || command -v python3.12)
TOOLS := build/tools
UV := $(TOOLS)/bin/uv
UV_VERSION := 0.13.15
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := urmux_inv_1 urmux_tiehi urmux_tielo urmux_tap urmux_mux2_1 urmux_mux2ptl_1 \
         urmux_fill_1 urmux_fill_2 urmux_fill_4
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard urmux/*.py urmux/cells/*.py)

export UV_PYTHON_DOWNLOADS := never

.PHONY: all tools venv gds lef liberty verilog views check test pinaccess restorer signoff pending clean

all: gds lef liberty verilog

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
	@began=$$SECONDS; $(PYTHON) -m urmux.characterize --out build/lib; echo "characterisation took $$((SECONDS - began)) s"

verilog: build/verilog/urmux.v

build/verilog/urmux.v: build/lib/urmux_typ_1p20V_25C.lib urmux/verilog.py urmux/characterize/cells.py
	$(PYTHON) -m urmux.verilog --lib $< --out $@

# refresh the committed views from a fresh build
views: all
	cp build/lef/urmux.lef lef/urmux.lef
	cp $(LIBS:%=build/lib/%.lib) lib/
	cp build/verilog/urmux.v verilog/urmux.v

test: all
	@began=$$SECONDS; $(PYTHON) -m pytest -q tests; echo "pytest took $$((SECONDS - began)) s"

pinaccess: gds
	$(PYTHON) -m urmux.pinaccess --pending signoff/pending $(CELLS)

restorer: all
	@began=$$SECONDS; $(PYTHON) -m urmux.restorer; echo "restorer margins took $$((SECONDS - began)) s"

signoff: all
	@began=$$SECONDS; signoff run signoff/urmux.toml; echo "signoff run urmux took $$((SECONDS - began)) s"

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: pinaccess test restorer signoff

clean:
	rm -rf build
