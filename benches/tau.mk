# Run by signoff once a corner, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set. Each flop, latch and
# data edge is bisected in a ngspice run of its own, because in a shared transient the other flops' steps move
# its time points and stop its bisection about 0.1 ps short of the metastable offset.

ifeq ($(SIGNOFF_DIR),)
$(error SIGNOFF_DIR is not set: signoff runs this file at each corner)
endif

PYTHON ?= build/venv/bin/python
KIT_CASES := master_kit_rise master_kit_fall slave_kit_rise slave_kit_fall
RZ_CASES := master_rz_rise master_rz_fall slave_rz_rise slave_rz_fall $(KIT_CASES)
SYNC2_CASES := master_sync2_rise master_sync2_fall slave_sync2_rise slave_sync2_fall $(KIT_CASES)
NETLISTS := $(SIGNOFF_HEADER) $(SIGNOFF_NETLIST) $(CURDIR)/build/extracted/furl_clkdel_1.spice \
            $(CURDIR)/build/extracted/sky130_fd_sc_hd__dfxtp_1.spice
RZ_RUNS := $(RZ_CASES:%=$(SIGNOFF_DIR)/%/points.txt) $(SIGNOFF_DIR)/ic_rz/points.txt $(SIGNOFF_DIR)/ic_kit/points.txt
SYNC2_RUNS := $(SYNC2_CASES:%=$(SIGNOFF_DIR)/%/points.txt)

.PHONY: rz sync2

# bench tau, the default goal
rz: $(RZ_RUNS)
	$(PYTHON) benches/tau_fit.py $(SIGNOFF_DIR)

# bench tau_sync2, stage 1 of furl_sync2_1 with no second method
sync2: $(SYNC2_RUNS)
	$(PYTHON) benches/tau_fit.py --cell sync2 $(SIGNOFF_DIR)

# a case's name is LATCH_CELL_EDGE
part = $(word $(1),$(subst _, ,$*))

$(SIGNOFF_DIR)/ic_%/points.txt: benches/tau_ic.sp benches/tau_ic_%.sp benches/tau.spiceinit $(NETLISTS)
	mkdir -p $(@D)
	cp benches/tau.spiceinit $(@D)/.spiceinit
	{ echo "tau bench, second method, $*: written by benches/tau.mk"; \
	  for f in $(NETLISTS) $(CURDIR)/benches/tau_ic_$*.sp; do echo ".include $$f"; done; \
	  cat benches/tau_ic.sp; } > $(@D)/run.sp
	cd $(@D) && ngspice -b run.sp > run.log 2>&1

$(SIGNOFF_DIR)/%/points.txt: benches/tau.sp benches/tau_rz.sp benches/tau_sync2.sp benches/tau_kit.sp \
                             benches/tau.spiceinit $(NETLISTS)
	mkdir -p $(@D)
	cp benches/tau.spiceinit $(@D)/.spiceinit
	{ echo "tau bench, $*: written by benches/tau.mk"; \
	  for f in $(NETLISTS) $(CURDIR)/benches/tau_$(call part,2).sp; do echo ".include $$f"; done; \
	  echo ".param rises=$(if $(filter rise,$(call part,3)),1,0) slave=$(if $(filter slave,$(call part,1)),1,0)"; \
	  cat benches/tau.sp; } > $(@D)/run.sp
	cd $(@D) && ngspice -b run.sp > run.log 2>&1
