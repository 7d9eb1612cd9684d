# akamet build and verification

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

LEAVES := akamet_latch akamet_injarray akamet_stopdet akamet_seq akamet_tdc akamet_bias
CELLS := akamet_core akamet_tdc akamet_bias akamet_seq

.PHONY: all deps netlists sweep test signoff clean
.DELETE_ON_ERROR:

all: netlists

netlists: $(CELLS:%=build/%.spice) build/akamet.spice

# leaf cells from xschem
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit written" >&2; exit 1; }

# core: hand-written top with its three leaves
build/akamet_core.spice: spice/akamet_core.spice build/xschem/akamet_latch.spice \
		build/xschem/akamet_injarray.spice build/xschem/akamet_stopdet.spice
	cat $^ > $@

build/akamet_%.spice: build/xschem/akamet_%.spice
	cp $< $@

build/akamet.spice: spice/akamet.spice
	cp $< $@

deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

sweep: deps netlists
	signoff sim signoff/akamet.toml sweep --corner tt | tee build/sweep.log
	$(PYTHON) -m meas.plot_sweep build/sweep.log doc/sweep_tt.png

test: deps
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/akamet.toml

clean:
	rm -rf build
