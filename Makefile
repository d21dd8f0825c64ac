export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := rubis_store rubis_cascode rubis_ota rubis_vdn rubis_flag rubis_ls rubis_testload rubis_trickle
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup cells logic test signoff check cycles clean layout plot selftest model

all: cells logic model

setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

cells: $(CELL_NETLISTS)

# xschem needs its user folder even with an empty HOME
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $<
	@test -s $@

# transistor-level and event-driven views of the phase logic
logic: build/logic/rubis_phase.spice build/logic/rubis_phase_cosim.spice

build/logic/rubis_phase.spice build/logic/rubis_phase_cosim.spice &: rtl/rubis_phase.sv benches/rubis_phase_bank.v \
    scripts/synth_phase.sh scripts/verilog_to_spice.py scripts/cosim_netlist.py
	scripts/synth_phase.sh

# the whole logic (self-test ahead of the phase generator), event-driven for the self-test
# bench; the bench also needs the driver's compiled model
all: selftest

selftest: logic build/logic/rubis_logic_cosim.spice

build/logic/rubis_logic.v build/logic/rubis_logic.vvp build/logic/rubis_logic_cosim.spice build/logic/rubis_logic.spice &: rtl/rubis_logic.sv rtl/rubis_selftest.sv \
    rtl/rubis_phase.sv scripts/synth_logic.sh scripts/cosim_logic.py
	scripts/synth_logic.sh

# the self-test bench on the synthesised netlist, the kit's verilog models without delays;
# run by hand, not by CI
STDCELL_V := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/verilog
.PHONY: selftest_gates
selftest_gates: build/logic/rubis_logic.v
	iverilog -g2012 -DGATE_LEVEL -o build/logic/tb_rubis_selftest_gates.vvp build/logic/rubis_logic.v \
	  $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v tests/logic/tb_rubis_selftest.sv 2> build/logic/tb_rubis_selftest_gates.log
	vvp -n build/logic/tb_rubis_selftest_gates.vvp | tee -a build/logic/tb_rubis_selftest_gates.log | grep -E '^(FAIL|failures|reset_unknowns)'
	@grep -q '^failures = 0$$' build/logic/tb_rubis_selftest_gates.log
	@grep -q '^reset_unknowns = 0$$' build/logic/tb_rubis_selftest_gates.log

test: setup
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

# main job: the four-cycle run at typical, plotted
cycles: setup all
	signoff sim signoff/rubis.toml cycles --corner tt
	PYTHONPATH=. python3 scripts/plot_cycles.py build/signoff/rubis.sim.cycles/spec/cycles/tt/cycles.dat doc/cycles_tt.png

# drawn core: magic runs one script a cell
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := rubis_ota rubis_cascode rubis_store
PEX_CELLS := rubis_store rubis_ota

all: layout

layout: $(LAYOUT_CELLS:%=build/layout/%.gds) $(PEX_CELLS:%=build/pex/%.spice)

build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@

# the netlists that the whole driver simulates for the store cell and the OTA: Magic's
# extraction of the flattened cell with its wiring capacitance, each device's fingers joined
# into one multi-finger device (scripts/merge_fingers.py). The cascode keeps the sign-off's
# own extraction, whose wire resistance a finger-by-finger netlist needs.
build/pex/%.spice: build/layout/%.gds build/cells/%.spice layout/extract.tcl scripts/flatten_gds.py scripts/merge_fingers.py
	@mkdir -p build/pex
	rm -f build/pex/$*.flat.gds build/pex/$*.fingers.spice build/pex/$*.ext
	klayout -b -r scripts/flatten_gds.py -rd src=$< -rd dst=build/pex/$*.flat.gds > build/pex/$*.log 2>&1
	CELL=$* GDS=build/pex/$*.flat.gds OUT=build/pex/$*.fingers.spice \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl >> build/pex/$*.log 2>&1 < /dev/null
	python3 scripts/merge_fingers.py build/pex/$*.fingers.spice build/pex/$*.ext build/cells/$*.spice $@

plot: doc/layout.png

doc/layout.png: scripts/plot_layout.py $(LAYOUT_CELLS:%=build/layout/%.gds)
	python3 scripts/plot_layout.py $@ $(LAYOUT_CELLS:%=build/layout/%.gds)

# the Verilog-A model of one channel, compiled for ngspice; the .osdi is never committed
model: build/model/rubis.osdi

build/model/rubis.osdi: model/rubis.va
	@mkdir -p build/model
	openvaf $< -o $@

# the model cards of the four corners (model/cards) and the defaults of model/rubis.va (the tt
# card), written from the model bench's fit at each corner; not run by CI. A corner whose
# committed card is missing fails its bench after the fit is written, so the run's failure
# does not stop the cards
.PHONY: model-cards
model-cards: setup all
	-signoff sim signoff/rubis.toml model -j 2 --out build/model/fit
	python3 scripts/model_cards.py write build/model/fit/spec/model model/cards model/rubis.va

# the model's fit at the four corners, recorded in doc/model.md and doc/model_tt.png; not run
# by CI (signoff run runs the same bench and judges it)
.PHONY: model-doc
model-doc: setup all
	signoff sim signoff/rubis.toml model -j 2 --out build/model/fit
	python3 scripts/model_doc.py build/model/fit/spec/model doc/model.md doc/model_tt.png

clean:
	rm -rf build

# noise estimate at 31 uA, at the four corners; recorded in doc/noise.md, not run by CI
.PHONY: noise
noise: all
	signoff sim benches/noise.toml noise noise_rppd noise_switch -j 2 --out build/noise

# block benches, the short whole-driver benches and the flag's compliance sweep at the
# crossings of the supply, temperature and passive ranges; run once and recorded in
# doc/crossings.md, not by CI
CROSSINGS := ss_cold_bcs,ss_hot_bcs,ff_hot_lv,ff_hot_lv_wcs,ff_hot_wcs,ff_cold_hv,ff_cold_hv_lv108,tt_cold_hv,tt_cold_hv_lv108,ss_cold_hv

.PHONY: crossings
crossings: all
	signoff sim crossings/rubis_crossings.toml switches flag stab testload power compliance --corner $(CROSSINGS) -j 2 --out build/crossings

# the logic through the stock OpenROAD flow into build/flow, timed at its slow and fast corners
.PHONY: flow flow-picture
FLOW_GDS := build/flow/results/ihp-sg13g2/rubis_logic/base/6_final.gds

flow:
	bash flow/run.sh

flow-picture: flow
	python3 flow/picture.py doc/flow.png $(FLOW_GDS)

# the datasheet's electrical table and curves from the driver's last whole sign-off run
# (make check); RUN names that run in the table
.PHONY: datasheet
RUN ?= the last whole run of signoff/rubis.toml
datasheet:
	python3 scripts/datasheet_table.py build/signoff/rubis/spec/values.csv "$(RUN)" doc/datasheet.md
	PYTHONPATH=. python3 scripts/plot_datasheet.py build/signoff/rubis/spec doc
