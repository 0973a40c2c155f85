# fine-tank flow. Targets are thin and named by the flow; each calls one Python module.
# Generated files go to build/ (git-ignored).  FT_JOBS=n limits parallel ngspice processes.
SHELL := /bin/bash
PY    := .venv/bin/python
STAMP := .venv/.installed
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
VIEWS ?= schematic,extracted
# extracted (R + C, the sign-off view, docs/rc-extraction.md) | extracted_c (C only)
PEX_VIEW ?= extracted

.PHONY: all venv sizing netlist sim check layout drc lvs pex readback postsim mc30 veriloga datasheet faults mc300 test unit clean

all: venv sizing netlist layout pex readback sim postsim mc30 veriloga check datasheet

venv: $(STAMP)
$(STAMP): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $(STAMP)

sizing: venv
	$(PY) -m finetank.sizing --with-layout

netlist: venv
	$(PY) -m finetank.netlist

sim: venv
	$(PY) -m finetank.characterise --view schematic

check: venv
	$(PY) -m finetank.check --views $(VIEWS)

layout drc lvs: venv
	$(PY) -m finetank.layout

pex: venv
	$(PY) -m finetank.pex

postsim: venv
	$(PY) -m finetank.characterise --view $(PEX_VIEW)

datasheet: venv
	$(PY) -m finetank.datasheet

faults: venv
	$(PY) -m finetank.faults

mc300: venv
	$(PY) -m finetank.mc --runs 300

unit: venv
	$(PY) -m pytest -q -m "not ngspice and not magic and not klayout and not netgen"

# the test command (README): the short form of every bench, the spec check, layout checks, faults, pytest
test: venv
	bash scripts/test.sh

clean:
	rm -rf build

readback: venv
	$(PY) -m finetank.readback

mc30: venv
	$(PY) -m finetank.mc --runs 30

veriloga: venv
	$(PY) -m finetank.veriloga
