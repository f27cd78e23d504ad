# Furl: `make` builds every view from source into build/; `make test` runs the project's tests, then
# signoff on each configuration, then prints signoff/pending.
#
#   make                 layouts (build/gds), extracted netlists (build/extracted), LEF (build/lef)
#   make update-views    copies the rebuilt LEF into lef/, the committed views that signoff's rebuilt compares
#   make test            pytest, then signoff run signoff/furl.toml, then signoff/pending
#   make clean           removes build/

PYTHON   ?= python3
SIGNOFF  ?= signoff
export PYTHONPATH := $(CURDIR)

CELLS    := furl_clkdel_1 furl_errcmb4_1
CONFIGS  := signoff/furl.toml
FURL_PY  := $(wildcard furl/*.py)

GDS       := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LEF       := $(CELLS:%=build/lef/%.lef)

.PHONY: all gds extracted lef update-views test pytest signoff clean
.SECONDEXPANSION:

all: gds extracted lef

gds: $(GDS)
extracted: $(EXTRACTED)
lef: $(LEF)

build/gds/%.gds: cells/$$*/$$*.py $(FURL_PY)
	$(PYTHON) cells/$*/$*.py $@

# signoff extract runs Magic's extraction and its match; the netlist is the one the characteriser simulates
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl signoff/furl.toml
	$(SIGNOFF) extract signoff/furl.toml $*
	test -s $@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl $(FURL_PY)
	$(PYTHON) -m furl.lef $< cells/$*/$*.cdl $@

update-views: lef
	cp $(LEF) lef/

test: all
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; rc=$$?; \
	  echo "stage pytest: $$(( $$(date +%s) - start )) s"; exit $$rc
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); $(SIGNOFF) run $$config; rc=$$?; \
	  echo "stage signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	  [ $$rc -eq 0 ] || exit $$rc; done
	@echo "signoff/pending, what is not met or not built yet:"; grep -v '^#' signoff/pending | grep -v '^$$'

clean:
	rm -rf build
