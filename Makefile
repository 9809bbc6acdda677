SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := tripler_hg tripler_cascode tripler_notch tripler_osc tripler_buf tripler_bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/tripler.toml
CORNER ?= typical
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_LEAVES := tripler_hg tripler_cascode tripler_osc tripler_bias

# xschem wants a ~/.xschem folder, and CI runs with an empty HOME
XSCHEM_HOME := $(CURDIR)/build/home

.PHONY: all deps netlists layout extracted wiring test signoff signoff-blocks signoff-core check crossings logic flow model model-corners band-power devices plots clean

all: netlists

netlists: $(NETLISTS)

# tripler_bias places tripler_hgbias, whose symbol xschem finds through XSCHEM_USER_LIBRARY_PATH
build/xschem/tripler_bias.spice: xschem/tripler_hgbias.sch xschem/tripler_hgbias.sym

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o build/xschem $<
	@test -s $@

# the drawn core; Magic leaves EXTBlock out of its GDS, so it is added afterwards
layout: build/layout/tripler_core.gds build/tripler_core_lvs.spice

build/layout/tripler_core.gds: layout/tripler_core.tcl layout/extblock.py
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tripler_core.tcl < /dev/null
	@test -s $@
	python3 layout/extblock.py $@

# LVS schematic: the core over its leaves, without the wire-load estimates
build/tripler_core_lvs.spice: spice/tripler_core.spice $(CORE_LEAVES:%=build/xschem/%.spice)
	@mkdir -p build
	{ echo '* tripler_core for LVS'; sed '/ cparasitic /d' $(CORE_LEAVES:%=build/xschem/%.spice); \
	  sed 1d spice/tripler_core.spice; } > $@

# the netlist that the whole-IP benches simulate: signoff's extraction of the core with
# the parallel fingers of each device joined; it refuses a layout that does not match
extracted: build/layout/tripler_core_sim.spice

build/layout/tripler_core_sim.spice: build/layout/tripler_core.gds build/tripler_core_lvs.spice layout/merge_fingers.py
	signoff extract signoff/tripler_core.toml tripler_core
	python3 layout/merge_fingers.py build/extracted/tripler_core.spice $@

# wiring capacitance of the extracted core, each p net beside its n twin
wiring: extracted
	python3 layout/wiring_report.py

deps:
	python3 -m pip install -q -r requirements.txt

test: deps
	python3 -m pytest -q tests

signoff: deps netlists extracted
	signoff run $(CONFIG)

signoff-blocks: deps netlists
	signoff run signoff/tripler_blocks.toml

signoff-core: deps netlists layout
	signoff run signoff/tripler_core.toml

# the three configurations side by side, so the small two fill the main one's idle cores
check: netlists test
	$(MAKE) -j3 signoff signoff-blocks signoff-core

# each block bench once at every crossing; results land in build/crossings, misses included
CROSSINGS := slow_cold fast_hot_low slow_fast_passives fast_slow_passives
CROSSING_BENCHES := hg inject tank buf bias freerun lock
BLOCK_BENCHES := hg inject tank buf bias bias_loop devices

crossings: deps netlists extracted
	@mkdir -p build/crossings
	$(MAKE) -j4 $(CROSSING_BENCHES:%=build/crossings/%.log)
	grep -h "^row " $(CROSSING_BENCHES:%=build/crossings/%.log) | tee build/crossings/rows.txt

build/crossings/%.log: FORCE
	for corner in $(CROSSINGS); do signoff sim bench/crossings$(if $(filter $*,$(BLOCK_BENCHES)),_blocks).toml $* --corner $$corner; done > $@ 2>&1 || true

FORCE:

# the control logic's bench and reset test around the model, in Icarus
logic: deps
	signoff sim $(CONFIG) logic

# tripler_ctrl through the stock flow, routed and timed at slow and fast
flow:
	signoff sim $(CONFIG) flow

# the model bench at typical: the fit, then the transistors' edge search about the model's edges
model: deps netlists extracted
	signoff sim $(CONFIG) model --corner typical

# the model's fit at every corner, outside CI
model-corners: deps netlists extracted
	signoff sim -j 4 $(CONFIG) fit --corner typical,slow,slow_cold,fast

# lock edges of the model and the transistors from -6 to +3 dBm at typical, about 100 CPU minutes
band-power: deps netlists extracted
	signoff sim bench/sweeps.toml band_power --corner typical
	python3 doc/plots/band_power.py

# fT and fmax of the tank's npn13G2 and of sg13_lv_nmos at the same current; the bench has no row,
# so signoff run leaves it out and this target prints every figure of each corner
DEVICE_CORNERS := typical fast slow slow_cold
DEVICE_RUNS := build/signoff/tripler_blocks.sim.devices/spec/devices

devices: deps netlists
	signoff sim -j 2 signoff/tripler_blocks.toml devices --corner $(shell echo $(DEVICE_CORNERS) | tr " " ,)
	@for corner in $(DEVICE_CORNERS); do echo "$$corner:"; grep -hE '^[a-z0-9_]+ *= ' $(DEVICE_RUNS)/$$corner/run.log $(DEVICE_RUNS)/$$corner/post.log; done

# the datasheet's plots, each from the run that its script's first comment names; the layout and
# the freerun run are made here, while a script whose run is missing fails with the command to make it
# (make sim-lock for lock_plots.py, a whole signoff run for free_running.py)
PLOTS := $(wildcard doc/plots/*.py)
FREERUN_RAW := build/signoff/tripler.sim.freerun/spec/freerun/typical/freerun.raw

$(FREERUN_RAW): build/layout/tripler_core_sim.spice $(NETLISTS) bench/freerun.sp bench/tb_tripler.spice
	signoff sim $(CONFIG) freerun --corner typical

plots: deps build/layout/tripler_core.gds $(FREERUN_RAW)
	@failed=""; for script in $(PLOTS); do python3 $$script || failed="$$failed $$script"; done; \
	if [ -n "$$failed" ]; then echo "no plot from:$$failed"; exit 1; fi

sim-%: deps netlists extracted
	signoff sim $(if $(filter $*,$(BLOCK_BENCHES)),signoff/tripler_blocks.toml,$(CONFIG)) $* --corner $(CORNER)

clean:
	rm -rf build
