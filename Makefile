BASE_PYTHON ?= python3
VENV     := build/venv
PYTHON   ?= $(VENV)/bin/python
SIGNOFF  ?= signoff
export PYTHONPATH := $(CURDIR)

CELLS    := furl_clkdel_1 furl_errcmb4_1 furl_rzdfxtp_1 furl_sync2_1
CONFIGS  := signoff/furl.toml
FURL_PY  := $(wildcard furl/*.py)

GDS       := $(CELLS:%=build/gds/%.gds)
# the kit's cells that the benches set beside Furl's, extracted by signoff as Furl's own are
KIT_CELLS := sky130_fd_sc_hd__dfxtp_1
EXTRACTED := $(CELLS:%=build/extracted/%.spice) $(KIT_CELLS:%=build/extracted/%.spice)
LEF       := $(CELLS:%=build/lef/%.lef)

# The venv is made only for the default PYTHON. The stamp, not bin/python, carries its age, because
# bin/python is a link to an interpreter older than any requirements.txt.
ifeq ($(PYTHON),$(VENV)/bin/python)
PYTHON_READY := $(VENV)/installed
endif

.PHONY: all venv gds extracted lef update-views render test clean
.SECONDEXPANSION:

all: gds extracted lef

venv: $(PYTHON_READY)

$(VENV)/installed: requirements.txt
	@start=$$(date +%s); \
	  rm -rf $(VENV) && $(BASE_PYTHON) -m venv $(VENV) && \
	  $(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt; \
	  rc=$$?; echo "stage set-up (venv, pip): $$(( $$(date +%s) - start )) s"; exit $$rc
	touch $@

gds: $(GDS)
extracted: $(EXTRACTED)
lef: $(LEF)

build/gds/%.gds: cells/$$*/$$*.py $(FURL_PY) | $(PYTHON_READY)
	$(PYTHON) cells/$*/$*.py $@

# signoff extract runs Magic's extraction and its match; the netlist is the one the characteriser simulates
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl signoff/furl.toml
	$(SIGNOFF) extract signoff/furl.toml $*
	test -s $@

build/extracted/sky130_fd_sc_hd__%.spice: signoff/furl.toml
	$(SIGNOFF) extract signoff/furl.toml sky130_fd_sc_hd__$*
	test -s $@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl $(FURL_PY) | $(PYTHON_READY)
	$(PYTHON) -m furl.lef $< cells/$*/$*.cdl $@

update-views: lef
	cp $(LEF) lef/

# each drawn cell above the kit's dfxtp_1 at one scale, for comparing the drawings
KIT_GDS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
render: $(CELLS:%=build/render/%.png)

build/render/%.png: build/gds/%.gds | $(PYTHON_READY)
	@mkdir -p $(@D)
	$(PYTHON) -m furl.render $@ $<:$* $(KIT_GDS):sky130_fd_sc_hd__dfxtp_1

# OpenROAD's runs of the routed block and the tap grids are the blocks stage; the rest of pytest follows.
BLOCK_TESTS := tests/test_routed_block.py tests/test_placement.py

test: all venv
	@start=$$(date +%s); $(PYTHON) -m pytest -q $(BLOCK_TESTS); rc=$$?; \
	  echo "stage blocks (routed block, tap grids): $$(( $$(date +%s) - start )) s"; \
	  echo "routed block, each cell (build/routed/summary.txt):"; cat build/routed/summary.txt; exit $$rc
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests $(BLOCK_TESTS:%=--ignore=%); rc=$$?; \
	  echo "stage pytest: $$(( $$(date +%s) - start )) s"; exit $$rc
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); $(SIGNOFF) run $$config; rc=$$?; \
	  echo "stage signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	  [ $$rc -eq 0 ] || exit $$rc; done
	@echo "signoff/pending, what is not met or not built yet:"; grep -v '^#' signoff/pending | grep -v '^$$'

clean:
	rm -rf build
