# fine-tank flow. Targets are thin and named by the flow; each calls one Python entry point with
# the block as a parameter: `make BLOCK=dco layout`. `make all` runs the short flow of every block.
# Generated files go to build/<block>/ (git-ignored).  FT_JOBS=n limits parallel ngspice processes.
SHELL  := /bin/bash
PY     := .venv/bin/python
STAMP  := .venv/.installed
BLOCK  ?= dco
BLOCKS := $(notdir $(patsubst %/spec.yaml,%,$(wildcard blocks/*/spec.yaml)))
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
FLOW   := $(PY) -m finetank.flow

.PHONY: all venv spec sizing sizing-check netlist layout drc lvs pex sim postsim check faults datasheet \
        signoff mc300 release notmet test unit clean reduced-check $(BLOCKS)

all: venv
	@for b in $(BLOCKS); do $(FLOW) ci --block $$b || exit 1; done

$(BLOCKS): venv
	$(FLOW) ci --block $@

venv: $(STAMP)
$(STAMP): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $(STAMP)

spec netlist pex sizing sizing-check sim postsim check faults datasheet signoff: venv
	$(FLOW) $@ --block $(BLOCK)

layout drc lvs: venv
	$(FLOW) layout --block $(BLOCK)

# the block's own stages (e.g. make BLOCK=dco readback | mc30 | veriloga | reduced-check)
readback mc30 veriloga reduced-check: venv
	$(FLOW) $@ --block $(BLOCK)

mc300: venv
	$(PY) -m blocks.dco.mc --runs 300

notmet: venv
	$(PY) -m finetank.notmet

# no release while a figure is not met
release: venv
	$(PY) -m finetank.notmet --release
	@echo "release: every figure is met"

unit: venv
	$(PY) -m pytest -q -m "not ngspice and not magic and not klayout and not netgen"

# the test command (README): unit tests, every block's short flow, the tool-marked tests
test: venv
	bash scripts/test.sh

clean:
	rm -rf build
