# ----------------------------------------------------------------------
# Makefile  build, benches and sign-off of the gaucorr channel
# ----------------------------------------------------------------------
CONFIG   := signoff/gaucorr.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= /opt/eda/bin/python3
CORNER   ?= tt
JOBS     ?= $(shell nproc)
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
COSIM    := build/cosim/gaucorr_sequencer_cosim.vvp
BENCHES  := frames ctia_stb cmfb_stb psrr noise startup model
DESIGN   := ota_gain cell_ron cds_switch bias_op bias_startup cosim_smoke
CORNERS  := tt slow_cold fast_hot
CROSSING := benches/crossings.toml
CROSSED  := cell_ron ota_gain cmfb_stb cds_switch bias_op ctia_stb psrr
CROSSES  := ss_cold_low_vdd ff_hot_low_vdd ss_passives_low ff_passives_high ss_hot_low_vdd
MODEL_PAR ?= build/signoff/gaucorr.sim.model/spec/model/$(CORNER)/model.par

# bench posts run python3 from the project's own environment
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all check test signoff layout decode budget pending datasheet $(BENCHES) $(DESIGN) sweeps crossings \
        logic flow linearity averaging wiring pictures

all: $(COSIM) layout

# ----------------------------------------------------------------------
# python environment
# ----------------------------------------------------------------------
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------
# logic for co-simulation
# ----------------------------------------------------------------------
$(COSIM): rtl/gaucorr_sequencer.sv benches/cosim/gaucorr_sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# ----------------------------------------------------------------------
# drawn blocks and channel, GDS and LEF in build/layout
# ----------------------------------------------------------------------
layout:
	$(PYTHON_EXE) layout/gaucorr_core.py

# wire loads between the blocks for the models benches, from the
# extraction of the drawn channel and of each block; the includes are
# committed, so run this after a layout change and commit them
WIRED    := gaucorr_channel gaucorr_array gaucorr_bias gaucorr_ota gaucorr_cmfb gaucorr_cds
WIRE_LABEL ?= the layout of commit $(shell git log -1 --format='%h')
wiring: layout $(VENV)/ready
	for config in $(WIRED); do signoff extract signoff/$$config.toml || exit 1; done
	$(PYTHON) -m gaucorr.wiring "$(WIRE_LABEL)"

# the channel's layout plot in the datasheet
pictures: layout
	$(PYTHON_EXE) layout/picture.py build/layout/gaucorr_channel.gds doc/img/layout_channel.png --width 700 --height 1260

# ----------------------------------------------------------------------
# tests and sign-off
# ----------------------------------------------------------------------
check: all test signoff

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# The models configuration runs beside the layout configurations, which
# take two workers between them, so that their checks fill the cores that
# the long frames runs leave idle. Its log is printed when it ends.
ANALOG   := $(filter-out $(CONFIG),$(CONFIGS))
SIDE_JOBS := $(if $(filter 1 2,$(JOBS)),1,2)
signoff: all $(VENV)/ready
	@echo "open items (signoff/pending):"
	@sed -e 's/^/  /' signoff/pending
	mkdir -p build
	status=0; \
	signoff run $(CONFIG) -j $(JOBS) > build/signoff_models.log 2>&1 & models=$$!; \
	for config in $(ANALOG); do signoff run $$config -j $(SIDE_JOBS) || status=1; done; \
	wait $$models || status=1; \
	cat build/signoff_models.log; exit $$status

pending:
	@cat signoff/pending

budget: $(VENV)/ready
	$(PYTHON) -m gaucorr.budget

# ----------------------------------------------------------------------
# one bench at one corner
# ----------------------------------------------------------------------
$(BENCHES) $(DESIGN): all $(VENV)/ready
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# sequencer bench and reset test, and the OpenROAD flow into build/flow
logic:
	signoff sim $(CONFIG) logic --corner tt

flow:
	signoff sim $(CONFIG) flow --corner tt

decode: all $(VENV)/ready
	signoff sim $(CONFIG) frames --corner $(CORNER)
	$(PYTHON) -m gaucorr.frames build/signoff/gaucorr.sim.frames/spec/frames/$(CORNER)

# ----------------------------------------------------------------------
# design benches at every corner, outside CI
# ----------------------------------------------------------------------
sweeps: all $(VENV)/ready
	mkdir -p build
	for bench in $(DESIGN); do for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner; done; done | tee build/sweeps.log

# each block's shortest bench at the crossings of the ranges
crossings: all $(VENV)/ready
	mkdir -p build
	for bench in $(CROSSED); do for corner in $(CROSSES); do \
	    signoff sim $(CROSSING) $$bench --corner $$corner; done; done | tee build/crossings.log

# ----------------------------------------------------------------------
# datasheet table and plots from the last sign-off run
# ----------------------------------------------------------------------
# The plots name the run by RUN_LABEL, which defaults to the checked-out
# commit, so give it when the run was made on another one.
RUN_LABEL ?= commit $(shell git log -1 --format='%h of %cs')
# the model's linearity plot takes the sweeps that make linearity left
SWEEPS = $(wildcard build/linearity_*.dat)

datasheet: $(VENV)/ready
	$(PYTHON) -m gaucorr.results build/signoff
	$(PYTHON) -m gaucorr.plots --label "$(RUN_LABEL)" build/signoff/gaucorr/spec \
	    $(if $(SWEEPS),--linearity $(SWEEPS))

# ----------------------------------------------------------------------
# long model records, parameters from the model bench at CORNER
# ----------------------------------------------------------------------
# The model bench writes the parameter file; make model CORNER=...
# refreshes it after a design change. MODEL_PAR may name the file of a
# sign-off run instead, build/signoff/gaucorr/spec/model/CORNER/model.par.
$(MODEL_PAR):
	$(MAKE) model CORNER=$(CORNER)

linearity: $(VENV)/ready $(MODEL_PAR)
	$(PYTHON) -m gaucorr.records linearity $(MODEL_PAR) build/linearity_$(CORNER).txt

averaging: $(VENV)/ready $(MODEL_PAR)
	$(PYTHON) -m gaucorr.records averaging $(MODEL_PAR) build/averaging_$(CORNER).txt
