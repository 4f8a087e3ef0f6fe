export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
CONFIG := signoff/lorgyrotank.toml

CELLS := bias gm_in res_core f0_dac buffer
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem runs that start together can drop a netlist unless undo stays in memory
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/lorgyrotank.spice

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := res_core

.PHONY: all netlists layout test signoff chain chain-deck logic flow model q-range f0-table plots crossings crossing-runs clean


all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist/raw $(HOME)/.xschem
	cd cells && $(XSCHEM) -o $(CURDIR)/build/netlist/raw $*.sch
	@test -s build/netlist/raw/$*.spice
	cp build/netlist/raw/$*.spice $@

# the top cell only connects the leaves, so its file keeps the top subcircuit alone
build/netlist/lorgyrotank.spice: cells/lorgyrotank.sch $(CELLS:%=cells/%.sch) $(CELLS:%=cells/%.sym)
	@mkdir -p build/netlist/raw $(HOME)/.xschem
	cd cells && $(XSCHEM) -o $(CURDIR)/build/netlist/raw lorgyrotank.sch
	awk '/^\.subckt lorgyrotank /{keep=1} keep{print} keep && /^\.ends/{exit}' build/netlist/raw/lorgyrotank.spice > $@
	@grep -q '^\.ends' $@

layout: $(LAYOUTS:%=build/layout/%.gds)

# magic exits 0 on a Tcl error and writes nothing, so the old GDS goes first and the new one is checked
build/layout/%.gds: layout/%.tcl layout/place.tcl layout/rhigh_nsd.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log
	@test -s $@
	$(PYTHON) layout/rhigh_nsd.py $@

# LU.b and wide-line spacing figures of a drawn cell
rules-%: build/layout/%.gds
	$(PYTHON) -m lorgyrotank.rules $< $*

# the chain at typical: trim search, then f0, Q, noise and core current
# both benches go in one run, because signoff sim empties its folder first
chain: netlists layout
	signoff sim $(CONFIG) trim power --corner tt --out build/chain

# the model against the chain at each corner, and the controller's f0 table gathered from those runs
MODEL_CORNERS := tt ss_cold ss_hot ff_cold

model: netlists layout
	for corner in $(MODEL_CORNERS); do signoff sim $(CONFIG) model --corner $$corner --out build/model/$$corner || exit 1; done

# the Q range on the block-bench model: the Rf base and C1 scaled at the sign-off corners and at ff_cold with
# typical and wcs passives, outside CI
Q_RANGE_CORNERS := tt ss_cold ss_hot ff_cold
Q_RANGE_CROSSINGS := ff_cold_typ ff_cold_wcs

q-range: netlists layout
	for corner in $(Q_RANGE_CORNERS); do signoff sim $(CONFIG) model --corner $$corner --out build/q_range/$$corner || exit 1; done
	for corner in $(Q_RANGE_CROSSINGS); do signoff sim benches/crossings.toml model --corner $$corner --out build/q_range/$$corner || exit 1; done
	$(PYTHON) -m lorgyrotank.q_range $(foreach corner,$(Q_RANGE_CORNERS) $(Q_RANGE_CROSSINGS),build/q_range/$(corner)/spec/model/$(corner)) | tee build/q_range/search.csv

f0-table: model
	$(PYTHON) -m lorgyrotank.model table $(foreach corner,$(MODEL_CORNERS),build/model/$(corner)/spec/model/$(corner))

# the tuning controller's self-checking bench at every corner of the model's f0 table, and its reset test
logic:
	$(PYTHON) -m lorgyrotank.logic

# the tuning controller through the kit's stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) -m lorgyrotank.flow

# the datasheet's plots from one sign-off run of the chain (SPEC = its spec folder); without SPEC the plot run
# (trim, core and tone at the four corners) is made first in build/plots
PLOT_RUN := build/plots
SPEC ?= $(PLOT_RUN)/spec

plots: $(if $(filter $(PLOT_RUN)/spec,$(SPEC)),$(PLOT_RUN)/done)
	$(PYTHON) -m lorgyrotank.plots $(SPEC) doc

$(PLOT_RUN)/done: $(NETLISTS) $(LAYOUTS:%=build/layout/%.gds)
	signoff sim $(CONFIG) trim core tone --out $(PLOT_RUN)
	touch $@

# the fixture deck by hand at one code pair, f0 from an ac sweep at tt; the schematic core reads higher than
# the extracted one, which CELLS_NETLIST can name (the cells.spice of a sign-off run)
F0 ?= 14
Q ?= 5
chain-deck: netlists
	$(PYTHON) -m lorgyrotank.chain --f0 $(F0) --q $(Q) --out build/chain_deck $(if $(CELLS_NETLIST),--cells $(CELLS_NETLIST))
	cd build/chain_deck && ngspice -b chain.sp > chain.log 2>&1
	@! grep -Ei '^\s*(error|fatal)\b|singular matrix|timestep too small|no such vector|undefined parameter' build/chain_deck/chain.log
	@grep '^f0 = ' build/chain_deck/chain.log

# each block's shortest benches at the crossings of the ranges, outside CI; a run's exit code is kept in its log
# so that make goes on and the collector can count a failed run as a miss
CROSSING_CONFIG := benches/crossings.toml
CROSSING_CORNERS := ss_cold_hv ff_hot_lv tt_bcs ss_cold_bcs ss_hot_bcs ff_cold_typ ff_cold_wcs ff_hot_hv
CROSSING_BENCHES := startup startup_hold bias_loop gm_in_startup trim power buffer_current
CROSSING_JOBS ?= 4
CROSSING_LOGS := $(foreach corner,$(CROSSING_CORNERS),$(CROSSING_BENCHES:%=build/crossings/runs/%.$(corner).log))

crossings: netlists layout
	rm -rf build/crossings
	$(MAKE) --no-print-directory -j$(CROSSING_JOBS) crossing-runs
	$(PYTHON) -m lorgyrotank.crossings collect build/crossings

crossing-runs: $(CROSSING_LOGS)

build/crossings/runs/%.log:
	@mkdir -p $(@D)
	signoff sim $(CROSSING_CONFIG) $(basename $*) --corner $(subst .,,$(suffix $*)) -j 1 --out build/crossings/runs/$* > $@.part 2>&1; \
		echo "exit $$?" >> $@.part
	@mv $@.part $@

test: netlists layout
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	signoff run signoff/res_core.toml
	$(PYTHON) -m lorgyrotank.cputime build/signoff
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
