PYTHON ?= python3
comma := ,
space := $(subst ,, )
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
BENCHES := conversion compression mode power headroom impedance model
SAMPLE_BENCHES := offset
IQ_BENCHES := iq_conversion iq_compression iq_impedance power iq_mode
IQ_SAMPLE_BENCHES := iq_offset

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAF_CELLS := gm_pair quad if_load if_buffer bias
IQ_LEAF_CELLS := quad_half if_load_double if_buffer_iq
LAYOUT_CELLS := $(basename $(notdir $(wildcard $(patsubst %,layout/%.tcl,$(LEAF_CELLS) $(IQ_LEAF_CELLS) oshmix oshmix_iq))))

.PHONY: setup netlists sim test pytest signoff gmid layout tuning crossings offset300 \
	twotone twotone-lp datasheet gain-power lo-power supply block-currents mode-windows model-twotone \
	iq-image iq-isolation iq-crossings iq-mismatch pictures impedance-rc abs-max device-nets \
	iip2-histogram iip2-more iip2-iq wire-load-gain noise-more noise-iq noise-wire-loads

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

# NETLISTS
# The quad, the IF load and the IF buffer are typed out by their scripts in cells/, once for the
# single core and once for the I/Q core. The committed files must equal what the scripts print
# (tests/test_netlists.py).
netlists:
	cd cells && $(PYTHON) quad.py --rows 2 >quad.sp && $(PYTHON) quad.py --rows 1 >quad_half.sp
	cd cells && $(PYTHON) if_load.py --scale 1 >if_load.sp && $(PYTHON) if_load.py --scale 2 >if_load_double.sp
	cd cells && $(PYTHON) if_buffer.py --sink-fingers 24 >if_buffer.sp
	cd cells && $(PYTHON) if_buffer.py --sink-fingers 18 >if_buffer_iq.sp

# The drain, gate and source nets of every MOSFET of each core, as the absolute maximum decks save
# them and measure.abs_max reads them (tests/test_device_nets.py).
device-nets:
	$(PYTHON) tools/device_nets.py oshmix save >benches/abs_max_nets.sp
	$(PYTHON) tools/device_nets.py oshmix table >benches/abs_max_devices.txt
	$(PYTHON) tools/device_nets.py oshmix_iq save >benches/iq_abs_max_nets.sp
	$(PYTHON) tools/device_nets.py oshmix_iq table >benches/iq_abs_max_devices.txt

# MAIN JOB
# Four signoff sim calls at once, two jobs each, so the wait is about the longest bench (mode):
# each core's benches without mismatch rows at tt alone (--samples 0), and its mismatch bench
# with SIM_SAMPLES samples at each temperature, where CI draws 30. Given --samples N, signoff
# sim runs every bench of the call over N samples, hence the split. A run that fails still
# leaves its table, and make stops after both tables are printed.
SIM_OUT := build/sim
SIM_SAMPLES := 6

sim: setup layout
	@mkdir -p $(SIM_OUT)
	@sim() { name=$$1; shift; signoff sim "$$@" --corner tt -j 2 --out $(SIM_OUT)/$$name \
		>$(SIM_OUT)/$$name.log 2>&1; echo $$? >$(SIM_OUT)/$$name.rc; }; \
	sim oshmix signoff/oshmix.toml $(BENCHES) --samples 0 & \
	sim oshmix_samples signoff/oshmix.toml $(SAMPLE_BENCHES) --samples $(SIM_SAMPLES) & \
	sim oshmix_iq signoff/oshmix_iq.toml $(IQ_BENCHES) --samples 0 & \
	sim oshmix_iq_samples signoff/oshmix_iq.toml $(IQ_SAMPLE_BENCHES) --samples $(SIM_SAMPLES) & \
	wait
	@status=0; for core in oshmix oshmix_iq; do \
		echo "== $$core at tt ($(SIM_OUT)/$$core.log, $(SIM_OUT)/$${core}_samples.log)"; \
		if [ $$core = oshmix ]; then benches="$(BENCHES) $(SAMPLE_BENCHES)"; else benches="$(IQ_BENCHES) $(IQ_SAMPLE_BENCHES)"; fi; \
		$(PYTHON) tools/figure_table.py --text $(SIM_OUT)/$$core/spec tt --more $(SIM_OUT)/$${core}_samples/spec \
			--benches $$benches || status=1; \
		for run in $$core $${core}_samples; do \
			test "$$(cat $(SIM_OUT)/$$run.rc)" = 0 || { echo "signoff sim $$run failed" >&2; status=1; }; \
		done; \
	done; exit $$status

# LAYOUT
# Each script runs in build/layout, where it saves its .mag and writes its GDS. Magic exits 0
# after a Tcl error, so the old GDS is removed first and a missing one fails.
layout: $(patsubst %,build/layout/%.gds,$(LAYOUT_CELLS))

build/layout/%.gds: layout/%.tcl $(wildcard layout/common.tcl)
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@ || { tail -20 build/layout/$*.log; echo "$@ was not written" >&2; exit 1; }

build/layout/oshmix.gds: $(patsubst %,build/layout/%.gds,$(LEAF_CELLS)) layout/top.tcl
build/layout/oshmix_iq.gds: $(patsubst %,build/layout/%.gds,gm_pair bias $(IQ_LEAF_CELLS)) layout/top.tcl

# An I/Q leaf is its single-core script run with one parameter changed.
build/layout/quad_half.gds: layout/quad.tcl
build/layout/if_load_double.gds: layout/if_load.tcl
build/layout/if_buffer_iq.gds: layout/if_buffer.tcl

# Pictures of the drawn cores for the README and the datasheet.
pictures: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/oshmix.gds -o doc/layout/oshmix.png
	$(PYTHON_EXE) tools/layout_png.py build/layout/oshmix_iq.gds -o doc/layout/oshmix_iq.png --width 800

# TESTS AND SIGN-OFF
test: pytest layout signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# The I/Q core's configuration, whose 60 mismatch runs take two fifths of the CPU time, and the
# noise configuration, whose transients run for minutes each, run beside the others, so that
# their runs fill the cores the single core's long benches leave idle. Their output is printed
# once every stream has ended, and any stream's failure fails the target.
SIGNOFF_BESIDE := signoff/oshmix_iq.toml signoff/oshmix_noise.toml

signoff: setup
	@mkdir -p build
	@pids=""; for config in $(SIGNOFF_BESIDE); do \
		name=$$(basename $$config .toml); \
		signoff run $$config >build/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for config in $(filter-out $(SIGNOFF_BESIDE),$(CONFIGS)); do \
		signoff run $$config || { status=1; break; }; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_BESIDE); do \
		name=$$(basename $$config .toml); \
		echo "== $$config, run beside the others (build/signoff_$$name.log)"; \
		cat build/signoff_$$name.log; \
	done; \
	test $$status = 0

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

# The I/Q core's direct image run and its worst crossings, extracted.
IQ_CROSSINGS := ff_hot_low ss_cold_low_passives_low ss_cold_high ff_hot_high_passives_high

iq-image: setup layout
	signoff sim sweeps/iq.toml iq_image --corner tt --out build/signoff/iq_image
	$(PYTHON) tools/figure_table.py --text build/signoff/iq_image/spec tt

# Each LO's leak to the RF pins and to both IF outputs, extracted at three corners.
iq-isolation: setup layout
	signoff sim sweeps/iq.toml iq_isolation --corner tt,slow,fast -j 3 --out build/signoff/iq_isolation
	$(PYTHON) tools/figure_table.py build/signoff/iq_isolation/spec tt slow fast

iq-crossings: setup layout
	signoff sim sweeps/iq.toml iq_conversion iq_compression --corner $(subst $(space),$(comma),$(IQ_CROSSINGS)) \
		-j 6 --out build/signoff/iq_crossings
	$(PYTHON) tools/figure_table.py build/signoff/iq_crossings/spec $(IQ_CROSSINGS)

# The 30 samples of the I/Q mismatch rows, and their histograms.
iq-mismatch: setup layout
	signoff sim signoff/oshmix_iq.toml iq_offset --out build/signoff/iq_mismatch
	$(PYTHON) tools/iq_histogram.py --runs build/signoff/iq_mismatch/spec/iq_offset

# The impedance bench's AC drive and transient projection on an ideal 400 ohm and 300 fF.
impedance-rc: setup
	mkdir -p build/impedance_rc
	cd build/impedance_rc && ngspice -b ../../tests/cases/impedance_rc.sp >run.log 2>&1 || { tail -20 run.log; exit 1; }
	$(PYTHON) -m measure.impedance --dir build/impedance_rc --prefix impedance_rc

offset300: setup layout
	signoff sim signoff/oshmix.toml offset --corner slow --samples 300 --schematic
	$(PYTHON) tools/offset_histogram.py

# DATASHEET
# Outside CI. The plots go to doc/datasheet/, and each target prints what it plots.
datasheet: gain-power lo-power supply block-currents mode-windows model-twotone twotone tuning offset300 \
	iip2-histogram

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

# The 30 HL samples of signoff/oshmix_iip2.toml, schematic with its tank wire loads.
iip2-histogram: setup
	signoff sim signoff/oshmix_iip2.toml iip2 --corner tt -j 2 --out build/signoff/iip2/hl
	$(PYTHON) tools/iip2_histogram.py

# One two-tone of the extracted transistors in HL at tt, set beside the model's IIP3.
twotone: setup layout
	signoff sim sweeps/twotone.toml twotone --corner tt
	signoff sim signoff/oshmix.toml model --corner tt
	$(PYTHON) tools/iip3_table.py | tee build/twotone.txt

# MODE SETTINGS
# Outside CI. make modes gives the gain at -30 dBm, the input P1dB and the supply power of high
# gain (mode_gm high, mode_quad low) and low gain (mode_gm low, mode_quad high), both cores, as
# one table. make mode-edges runs the twelve changes among the four settings at slow and prints
# each one's settling time.
.PHONY: modes mode-edges

MODES_OUT := build/signoff/modes
MODE_EDGES_OUT := build/signoff/mode_edges

modes: setup layout
	signoff sim sweeps/modes.toml mixed --corner tt,slow,fast -j 3 --out $(MODES_OUT)/oshmix
	signoff sim sweeps/iq_modes.toml mixed --corner tt -j 1 --out $(MODES_OUT)/oshmix_iq
	$(PYTHON) tools/figure_table.py --text $(MODES_OUT)/oshmix/spec tt slow fast \
		--beside oshmix_iq:tt $(MODES_OUT)/oshmix_iq/spec tt

mode-edges: setup layout
	signoff sim sweeps/modes.toml mode_edges --corner slow --at gm0=0,1 --at quad0=0,1 --at flip=1,2,3 \
		-j 3 --out $(MODE_EDGES_OUT)
	$(PYTHON) -m measure.mode_edges --dir $(MODE_EDGES_OUT)/spec/mode_edges --corner slow --limit-ns 200

# The two-tone of the extracted top at tt in LP, at the HL run's tone levels.
twotone-lp: setup layout
	signoff sim sweeps/twotone.toml twotone --corner tt --at hl=0 --out build/signoff/twotone_lp
	cat build/signoff/twotone_lp/spec/twotone/*/post.log

# ABSOLUTE MAXIMUM RF INPUT
# Outside CI. Both cores in both modes at tt, slow and fast, extracted, three runs at a time. Each
# run steps the RF from -26 to +10 dBm at the pins and finds where the first MOSFET passes 1.95 V
# across drain and source or gate and source. One table of the twelve runs follows, with the
# lowest level, even when a run failed.
ABS_MAX_OUT := build/signoff/abs_max

abs-max: setup layout
	@mkdir -p $(dir $(ABS_MAX_OUT))
	@status=0; \
	signoff sim sweeps/abs_max.toml abs_max iq_abs_max --corner tt,slow,fast --at hl=0,1 -j 3 \
		--out $(ABS_MAX_OUT) >$(ABS_MAX_OUT).log 2>&1 || { tail -20 $(ABS_MAX_OUT).log; status=1; }; \
	$(PYTHON) tools/abs_max_table.py $(ABS_MAX_OUT)/spec || status=1; \
	exit $$status

# SECOND-ORDER INTERCEPT
# Outside CI. make iip2-more runs the LP intercept over the 30 samples of the HL rows, on the
# schematic with its tank wire loads, and then the nominal intercept of the extracted core, where
# only the layout's own asymmetry makes the product, in both modes at the three corners, with
# the 10 MHz bin of an HL run without RF beside it. make iip2-iq runs the I path of the I/Q core
# over 10 samples at tt, both LOs running, on its schematic with its own tank wire loads. make
# wire-load-gain sets the nominal schematic gain with the wire loads beside the extracted core's
# and fails past 0.3 dB.
IIP2_OUT := build/signoff/iip2
IIP2_EXTRACTED := $(foreach corner,tt slow fast,$(corner)_hl_0.0 $(corner)_hl_1.0)

iip2-more: setup layout
	signoff sim signoff/oshmix_iip2.toml iip2 --corner tt --at hl=0 -j 2 --out $(IIP2_OUT)/lp
	$(PYTHON) tools/iip2_histogram.py --runs $(IIP2_OUT)/lp/spec/iip2 --no-plot
	signoff sim sweeps/iip2.toml iip2 --corner tt,slow,fast --at hl=0,1 -j 2 --out $(IIP2_OUT)/extracted
	$(PYTHON) tools/figure_table.py --text $(IIP2_OUT)/extracted/spec $(IIP2_EXTRACTED)
	signoff sim sweeps/iip2.toml iip2_rf_off --corner tt --at rf_on=0 --out $(IIP2_OUT)/rf_off
	cat $(IIP2_OUT)/rf_off/spec/iip2_rf_off/*/post.log

iip2-iq: setup
	signoff sim sweeps/iq_iip2.toml iq_iip2 --corner tt --samples 10 -j 2 --out $(IIP2_OUT)/iq
	$(PYTHON) tools/iip2_histogram.py --runs $(IIP2_OUT)/iq/spec/iq_iip2 --no-plot

wire-load-gain: setup layout
	signoff sim signoff/oshmix_iip2.toml iip2 --corner tt --samples 0 --out $(IIP2_OUT)/nominal
	signoff sim signoff/oshmix.toml conversion --corner tt --out $(IIP2_OUT)/conversion
	$(PYTHON) tools/wire_load_gain.py

# NOISE FIGURE
# Outside CI, with 6 us records for about 0.2 dB. make noise-more runs both modes at the three
# corners, then the low-power mode's generator groups at tt, one group a run, whose noise factors
# must add up to the all-generator run's within two standard errors. make noise-iq runs the I
# path of the I/Q core at tt with both quads' generators. make noise-wire-loads sets the noise
# figure's tone gains of the schematic with its tank wire loads beside the extracted core's and
# fails past 0.3 dB.
NOISE_OUT := build/signoff/noise
NOISE_GROUP_OUT := build/signoff/noise_groups
NOISE_IQ_OUT := build/signoff/noise_iq
NOISE_GROUPS := source coils pair_cascodes quad_sinks switches if_loads followers
NOISE_GAINS := $(foreach mode,lp hl,--figure gain_rf_$(mode)_db --figure gain_image_$(mode)_db)

noise-more: setup
	signoff sim sweeps/noise_more.toml noise_long --corner tt,slow,fast -j 3 --out $(NOISE_OUT)/corners
	$(PYTHON) tools/figure_table.py --text $(NOISE_OUT)/corners/spec tt slow fast
	signoff sim sweeps/noise_more.toml $(addprefix noise_group_,$(NOISE_GROUPS)) --corner tt -j 7 \
		--out $(NOISE_GROUP_OUT)
	$(PYTHON) tools/noise_contributors.py --runs $(NOISE_GROUP_OUT)/spec \
		--total $(NOISE_OUT)/corners/spec/noise_long/tt

noise-iq: setup
	signoff sim sweeps/noise_iq.toml noise_iq --corner tt --out $(NOISE_IQ_OUT)
	cat $(NOISE_IQ_OUT)/spec/noise_iq/tt/command.log

noise-wire-loads: setup layout
	signoff sim sweeps/noise_more.toml noise_gain --corner tt --out $(NOISE_OUT)/gain_schematic
	signoff sim sweeps/noise.toml noise_gain --corner tt --out $(NOISE_OUT)/gain_extracted
	$(PYTHON) tools/wire_load_gain.py --schematic $(NOISE_OUT)/gain_schematic/spec/noise_gain/tt/post.log \
		--extracted $(NOISE_OUT)/gain_extracted/spec/noise_gain/tt/post.log $(NOISE_GAINS)
