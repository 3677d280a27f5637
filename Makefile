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

.PHONY: all netlist setup test pytest signoff demo review clean layout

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

# Drawn trim_preamp from its Magic script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SCRIPT := layout/trim_preamp.tcl

layout: build/layout/trim_preamp.gds

build/layout/trim_preamp.gds: $(LAYOUT_SCRIPT)
	@mkdir -p $(@D) && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $(LAYOUT_SCRIPT) > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see build/layout/magic.log"; exit 1; }

# Python environment for the model, the benches and the tests
setup: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

pytest: setup
	$(VPYTHON) -m pytest -q tests

signoff: setup netlist
	signoff run signoff/hoofold.toml

# What CI runs. signoff's verdict decides, and the open items are printed after it.
test: setup netlist
	$(VPYTHON) -m pytest -q tests
	signoff run signoff/hoofold.toml; status=$$?; \
	  echo; echo "Open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; \
	  exit $$status

# Block benches behind the design review table, outside CI: one run per bench and corner
REVIEW_RUNS := chain_linearity@tt chain_linearity@slow chain_linearity@cold chain_linearity@fast \
  chain_step@slow track_hold_tau@slow track_hold_tau@cold track_hold_hd3@tt track_hold_hd3@slow \
  preamp1_tail@cold folder_cm@slow folder_cm@cold

review: netlist
	@mkdir -p build/review
	@set -o pipefail; for run in $(REVIEW_RUNS); do \
	  bench=$${run%@*}; corner=$${run#*@}; \
	  echo "== $$bench at $$corner"; \
	  $(PYTHON) -m hoofold.spice benches/blocks/$$bench.sp --corner $$corner --dir build/review/$$bench-$$corner \
	    | tee build/review/$$bench-$$corner.txt || echo "$$bench at $$corner FAILED"; \
	done

# Trim at typical, then convert a short sine on the whole core.
demo: setup netlist
	$(VPYTHON) -m hoofold.demo

clean:
	rm -rf build
