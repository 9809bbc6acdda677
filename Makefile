SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := tripler_hg tripler_cascode tripler_notch tripler_osc tripler_buf tripler_bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/tripler.toml
CORNER ?= typical

# xschem wants a ~/.xschem folder, and CI runs with an empty HOME
XSCHEM_HOME := $(CURDIR)/build/home

.PHONY: all deps netlists test signoff check clean

all: netlists

netlists: $(NETLISTS)

# tripler_bias places tripler_hgbias, whose symbol xschem finds through XSCHEM_USER_LIBRARY_PATH
build/xschem/tripler_bias.spice: xschem/tripler_hgbias.sch xschem/tripler_hgbias.sym

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o build/xschem $<
	@test -s $@

deps:
	python3 -m pip install -q -r requirements.txt

test: deps
	python3 -m pytest -q tests

signoff: deps netlists
	signoff run $(CONFIG)

check: netlists test signoff

sim-%: deps netlists
	signoff sim $(CONFIG) $* --corner $(CORNER)

clean:
	rm -rf build
