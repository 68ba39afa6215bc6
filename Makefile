# Tomtick build and checks

BUILD  := build
COSIM  := $(BUILD)/cosim
VENV   := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
RTL    := rtl/tomtick_cosim.sv rtl/tomtick_ctrl.sv

.PHONY: build layout lef pictures venv test channel channel-az budget clean vectors frames flow datasheet

build: $(COSIM)/tomtick_cosim.so

# Verilator starts every signal at 0, so a reset held low from time zero
# raises no negedge. --x-initial-edge lets that reset act on the first step
# instead of waiting for the first clock edge.
#
# vlnggen writes its library to the working directory under a name taken from
# the first .v source. With only .sv sources ngspice 45 names it ".so", so we
# build in a fresh directory and rename the one library found there.
$(COSIM)/tomtick_cosim.so: $(RTL)
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	cd $(COSIM) && ngspice vlnggen -- --top-module tomtick_cosim \
		--x-initial-edge --build-jobs 2 $(abspath $(RTL))
	mv "$$(find $(COSIM) -maxdepth 1 -name '*.so')" $@

# Layouts
# Magic writes every generated device as a .mag in its working folder and reads
# a stale one back, so each script runs in a fresh folder under build/.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  := comparator reset_switch integration_cap az_clamp comparator_az channel_az
PICTURES := comparator reset_switch comparator_az channel_az

layout: $(LAYOUTS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/comparator.gds: layout/latch.tcl
$(BUILD)/gds/comparator_az.gds: layout/latch.tcl layout/preamp_az.tcl layout/reference_step.tcl

# The channel reads its blocks from their GDS.
$(BUILD)/gds/channel_az.gds: $(BUILD)/gds/reset_switch.gds $(BUILD)/gds/integration_cap.gds \
	$(BUILD)/gds/az_clamp.gds $(BUILD)/gds/comparator_az.gds

$(BUILD)/gds/%.gds: layout/%.tcl
	rm -rf $(BUILD)/layout/$*
	mkdir -p $(BUILD)/layout/$* $(BUILD)/gds
	cd $(BUILD)/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(abspath layout/$*.tcl) < /dev/null > magic.log 2>&1
	test -s $(BUILD)/layout/$*/$*.gds || { tail -20 $(BUILD)/layout/$*/magic.log; exit 1; }
	mv $(BUILD)/layout/$*/$*.gds $@

# LEF abstracts of the blocks that an array or a top level places
LEFS := comparator comparator_az channel_az

lef: $(LEFS:%=$(BUILD)/lef/%.lef)

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds layout/lef.tcl
	rm -rf $(BUILD)/layout/lef_$*
	mkdir -p $(BUILD)/layout/lef_$* $(BUILD)/lef
	cd $(BUILD)/layout/lef_$* && LEF_CELL=$* LEF_GDS=$(abspath $<) magic -dnull -noconsole \
		-rcfile $(MAGICRC) $(abspath layout/lef.tcl) < /dev/null > magic.log 2>&1 \
		|| { tail -20 $(BUILD)/layout/lef_$*/magic.log; exit 1; }
	mv $(BUILD)/layout/lef_$*/$*.lef $@

# The pictures need KLayout's Python module, which $(PYTHON_EXE) has.
pictures: layout
	$(PYTHON_EXE) doc/layout_picture.py \
		$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $(PICTURES)

# The venv's python is a link to the system's, whose old time stamp would
# make it look stale on every call, so a stamp file marks the install.
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# Every configuration in signoff/ is run whole, even after one fails, and the
# pending list is printed whatever the verdicts.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: build layout lef venv
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; done; \
		echo "== signoff/pending =="; cat signoff/pending; exit $$status

channel: build layout
	signoff sim signoff/tomtick.toml frames --corner tt --samples 0

channel-az: build layout
	signoff sim signoff/tomtick_az.toml frames_az --corner tt --samples 0

# Logic bench vectors, from the control's cycle model
vectors: venv
	$(PYTHON) model/logic_vectors.py tests/cases/logic_vectors.txt

# Stock OpenROAD flow on the control, into build/flow
flow:
	bash flow/run.sh

# Model frames at ss_cold and the datasheet's curves, from the last signoff
# run of signoff/tomtick.toml
RUN := $(BUILD)/signoff/tomtick/spec

frames: venv
	$(PYTHON) model/frames.py --run $(RUN) --pictures doc

datasheet: build layout venv
	$(PYTHON) doc/datasheet_plots.py $(RUN)
	$(PYTHON) model/frames.py --run $(RUN) --pictures doc

budget: venv
	$(PYTHON) model/budget.py

# Full arrays of both modes from the ground and current figures of the last
# signoff run of signoff/tomtick_az.toml, as PNGs in build/arrays
AZ_RUN := $(BUILD)/signoff/tomtick_az/spec

.PHONY: arrays

arrays: venv
	$(PYTHON) model/arrays.py --params $(sort $(wildcard $(AZ_RUN)/terms/*/ground_*.json)) \
		--pictures $(BUILD)/arrays

clean:
	rm -rf $(BUILD)

# Crossings of the specification's supply and temperature ranges, outside CI
# signoff sim exits non-zero on a missed row as well as on a failed run, and
# with --corner it holds every row at every corner given, code_mid_typical too.
# doc/crossings.md says which rows apply at the crossings.
CROSSINGS_CONFIG  := benches/crossings.toml
CROSSINGS_TT      := tt_cold_1v62,tt_hot_1v62,tt_cold_1v98,tt_hot_1v98
CROSSINGS_SS      := ss_cold,ss_hot_1v62,ss_cold_1v98,ss_hot_1v98
CROSSINGS_FF      := ff_cold_1v62,ff_hot_1v62,ff_cold_1v98,ff_hot
CROSSINGS_CORNERS := $(CROSSINGS_TT),$(CROSSINGS_SS),$(CROSSINGS_FF),ss_cold_rc_low,ff_hot_rc_high
CROSSINGS_BENCHES := offset response swing frames powerdown
CROSSINGS_FLAGS   ?=
CROSSINGS_JOBS    ?= 4
OFFSET_SAMPLES    ?= 300

.PHONY: crossings offset-long

crossings: build layout
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) \
		--samples 0 -j $(CROSSINGS_JOBS) $(CROSSINGS_FLAGS) --out $(BUILD)/crossings/corners

offset-long: layout venv
	signoff sim $(CROSSINGS_CONFIG) offset --corner tt,ss_cold --samples $(OFFSET_SAMPLES) \
		-j $(CROSSINGS_JOBS) $(CROSSINGS_FLAGS) --out $(BUILD)/crossings/offset_long
	$(PYTHON) model/offset_stats.py $(BUILD)/crossings/offset_long

# Eight-channel column array of each mode at four corners, outside CI, and the
# model's column beside it from the ground terms of the same corners
# doc/array.md keeps the figures of the last run.
ARRAY8_CORNERS ?= tt,ss_cold,ff_hot,ff_hot_rc_high
ARRAY8_JOBS    ?= 2

.PHONY: array8

array8: build layout venv
	signoff sim benches/array8.toml array8 --corner $(ARRAY8_CORNERS) \
		--samples 0 -j $(ARRAY8_JOBS) --out $(BUILD)/array8
	signoff sim signoff/tomtick_az.toml terms --corner $(ARRAY8_CORNERS) \
		--samples 0 -j $(ARRAY8_JOBS) --out $(BUILD)/array8_terms
	$(PYTHON) model/array8.py --run $(BUILD)/array8/spec/array8 \
		--params $(BUILD)/array8_terms/spec/terms/*/ground_*.json
