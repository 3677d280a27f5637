# hoofold build and verification

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

VENV := build/venv
VPYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlist setup test pytest signoff demo review static crossings clean layout extract model sequencer agreement

all: netlist

netlist: $(NETLISTS)

# xschem needs a writable HOME with .xschem, and runs that start together
# can drop their netlist unless undo is kept in memory.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/$(@D) -N $(@F) $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line, see build/netlist/$*.log"; rm -f $@; exit 1; }

# trim_seq for ngspice's d_cosim, and make trim
include cosim/cosim.mk

# Drawn trim_preamp from its Magic script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SCRIPT := layout/trim_preamp.tcl

layout: build/layout/trim_preamp.gds

build/layout/trim_preamp.gds: $(LAYOUT_SCRIPT)
	@mkdir -p $(@D) && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $(LAYOUT_SCRIPT) > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see build/layout/magic.log"; exit 1; }

# Extracted trim_preamp for benches run by hand (hoofold.spice and hoofold.bench take it
# from build/extracted); signoff extracts its own.
extract: layout netlist
	signoff extract signoff/trim_preamp.toml trim_preamp

# Python environment for the model, the benches and the tests
setup: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

pytest: setup
	$(VPYTHON) -m pytest -q tests

CONFIGS := signoff/hoofold.toml signoff/trim_preamp.toml

signoff: setup netlist layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# What CI runs: every configuration whole. signoff's verdicts decide, and the open items
# are printed after them. The drawn cell's run takes about a minute and runs alongside the
# converter's, and its log is printed once both have ended.
test: setup netlist layout cosim
	$(VPYTHON) -m pytest -q tests
	status=0; \
	  signoff run signoff/trim_preamp.toml > build/trim_preamp.signoff.log 2>&1 & drawn=$$!; \
	  echo "== signoff run signoff/hoofold.toml"; signoff run signoff/hoofold.toml || status=1; \
	  wait $$drawn || status=1; \
	  echo "== signoff run signoff/trim_preamp.toml"; cat build/trim_preamp.signoff.log; \
	  echo; echo "Open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; \
	  exit $$status

# Block benches, one run per bench and corner, each in its own folder; make -j4 runs them
# side by side. A run that fails leaves no result file, so make stops with an error.
build/blocks/%.txt: netlist
	@mkdir -p $(@D)
	@bench=$$(echo $* | cut -d@ -f1); corner=$$(echo $* | cut -d@ -f2); \
	  /usr/bin/time -f "cpu_s = %U" -o $@.cpu $(PYTHON) -m hoofold.spice benches/blocks/$$bench.sp \
	    --corner $$corner --dir build/blocks/$* > $@.part \
	  && cat $@.cpu >> $@.part && mv $@.part $@ && sed "s/^/$* /" $@

# Static INL, DNL and ring slope of the front at every corner
static: $(patsubst %,build/blocks/front_static@%.txt,tt slow cold fast)

# Benches behind the design review table, outside CI
REVIEW_RUNS := chain_linearity@tt chain_linearity@slow chain_linearity@cold chain_linearity@fast \
  chain_step@slow track_hold_tau@slow track_hold_tau@cold track_hold_hd3@tt track_hold_hd3@slow \
  preamp1_tail@cold folder_cm@slow folder_cm@cold ring_strobe_kick@slow ring_strobe_kick@cold

review: $(patsubst %,build/blocks/%.txt,$(REVIEW_RUNS))

# Each block's shortest bench at slow and cold as in CI, and at the crossings that the
# supply and temperature ranges allow and CI does not run (CROSSINGS in hoofold/spice.py)
CROSSING_BENCHES := ref_ladder_taps clock_gen_phases preamp1_tail track_hold_tau chain_linearity \
  folder_cm interp_ring_tau comparator_speed
CROSSING_CORNERS := slow cold fast_hot_low slow_bcs fast_wcs

crossings: $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/blocks/$(bench)@$(corner).txt))

# Trim at typical, then convert a short sine on the whole core.
demo: setup netlist extract
	$(VPYTHON) -m hoofold.demo

clean:
	rm -rf build

# The model's block runs and figures at slow, the sequencer's benches and flow, and the
# agreement of model and transistors, each run by hand as signoff runs it
model: setup netlist layout extract
	$(VPYTHON) -m hoofold.model --corner slow --seed 1 --jobs 2

sequencer: setup
	$(VPYTHON) -m hoofold.sequencer bench
	$(VPYTHON) -m hoofold.sequencer reset
	$(VPYTHON) -m hoofold.sequencer flow

agreement: setup netlist layout extract
	$(VPYTHON) -m hoofold.agreement --corner tt --seed $(or $(SEED),1)
