PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
BENCHES := conversion compression offset mode power headroom model

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAF_CELLS := gm_pair quad if_load if_buffer bias
LAYOUT_CELLS := $(basename $(notdir $(wildcard $(patsubst %,layout/%.tcl,$(LEAF_CELLS) oshmix))))

.PHONY: setup sim test pytest signoff gmid layout tuning crossings offset300 \
	twotone datasheet gain-power lo-power supply block-currents mode-windows model-twotone

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

# MAIN JOB
sim: setup layout
	@for bench in $(BENCHES); do signoff sim signoff/oshmix.toml $$bench --corner tt || exit 1; done

# LAYOUT
# Each script runs in build/layout, where it saves its .mag and writes its GDS. Magic exits 0
# after a Tcl error, so the old GDS is removed first and a missing one fails.
layout: $(patsubst %,build/layout/%.gds,$(LAYOUT_CELLS))

build/layout/%.gds: layout/%.tcl $(wildcard layout/common.tcl)
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@ || { tail -20 build/layout/$*.log; echo "$@ was not written" >&2; exit 1; }

build/layout/oshmix.gds: $(patsubst %,build/layout/%.gds,$(filter-out oshmix,$(LAYOUT_CELLS)))

# TESTS AND SIGN-OFF
test: pytest layout signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# DESIGN SWEEPS
# Outside CI. Each prints its figures and leaves spec/table.md in its run folder.
gmid: setup
	$(PYTHON) tools/gmid.py

tuning: setup layout
	signoff sim sweeps/sweeps.toml tuning --corner tt
	$(PYTHON) tools/plot_tuning.py

CROSSINGS := tt ss_hot_low ff_hot_low ff_cold_low ss_cold_high sf_cold_low fs_cold_low \
	ss_cold_low_passives_low ff_hot_high_passives_high

crossings: setup layout
	signoff sim sweeps/crossings.toml conversion headroom power compression --schematic
	$(PYTHON) tools/figure_table.py build/signoff/crossings.sim.conversion+headroom+power+compression/spec \
		$(CROSSINGS) >build/crossings_schematic.rst
	signoff sim sweeps/crossings.toml conversion headroom power compression
	$(PYTHON) tools/figure_table.py build/signoff/crossings.sim.conversion+headroom+power+compression/spec \
		$(CROSSINGS) >build/crossings_extracted.rst
	cat build/crossings_schematic.rst build/crossings_extracted.rst

offset300: setup layout
	signoff sim signoff/oshmix.toml offset --corner slow --samples 300 --schematic
	$(PYTHON) tools/offset_histogram.py

# DATASHEET
# Outside CI. The plots go to doc/datasheet/, and each target prints what it plots.
datasheet: gain-power lo-power supply block-currents mode-windows model-twotone twotone tuning offset300

gain-power: setup layout
	@for corner in tt slow fast; do \
		signoff sim sweeps/datasheet.toml gain_power --corner $$corner \
			--out build/signoff/datasheet.sim.gain_power/$$corner || exit 1; done
	$(PYTHON) tools/plot_gain_power.py

lo-power: setup layout
	signoff sim sweeps/datasheet_lo.toml gain_lo_low gain_lo_high --corner tt -j 2
	$(PYTHON) tools/plot_lo_power.py

supply: setup layout
	signoff sim signoff/oshmix.toml conversion --corner tt --at vdd=1.3,1.4,1.5,1.6,1.7,1.8,1.95 -j 2 \
		--out build/signoff/datasheet_supply
	$(PYTHON) tools/plot_supply.py

# Device currents are read by name, which only the schematic keeps.
block-currents: setup
	signoff sim sweeps/datasheet_lo.toml block_currents --corner tt --schematic
	cat build/signoff/datasheet_lo.sim.block_currents/spec/block_currents/tt/post.log

mode-windows: setup layout
	signoff sim signoff/oshmix.toml mode --corner tt
	$(PYTHON) tools/plot_mode.py

model-twotone: setup layout
	signoff sim signoff/oshmix.toml model --corner tt
	$(PYTHON) tools/plot_model_twotone.py

# One two-tone of the extracted transistors in HL at tt, set beside the model's IIP3.
twotone: setup layout
	signoff sim sweeps/twotone.toml twotone --corner tt
	signoff sim signoff/oshmix.toml model --corner tt
	$(PYTHON) tools/iip3_table.py | tee build/twotone.txt
