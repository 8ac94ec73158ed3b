PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TRAIN_RUN := build/signoff/rivaq.sim.train/spec/train/tt
JOBS ?= $(shell nproc)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
ARRAY_GDS := build/layout/unit_array.gds
ARRAY_UNITS := build/extracted/unit_array_units.spice

# Crossed corners and mismatch away from typical: outside CI, once per design change
CROSSINGS := ff_lowv_hot ss_highv_cold ss_fastrc_cold ss_fastrc_hot ff_slowrc_cold ff_slowrc_hot
CROSSING_BENCHES := noise ripple inl stab startup ready power train train_detuned
MISMATCH_CORNERS := ss_cold ff_hot

CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: setup test train linearity spectrum layout extracted layout-plot crossings mismatch-corners stab-compare trim-fixture plots array-noise noise-breakdown

setup:
	$(PYTHON) -m pip install --quiet --requirement requirements.txt

# The channel's sign-off runs in the foreground; the unit array's, mostly short and single-threaded
# steps, runs beside it into a log that is printed after. Either failing fails the target. The
# array's runs at the same priority: at nice 10 its last samples waited behind the channel's two
# faults and its own faults then ran after the channel had finished (the run at 4f47184: the
# channel's sign-off 1104 s, the array's 1180 s). At the same priority it is done within the
# channel's rows, whose CPU time it shares either way.
# The channel's sign-off runs 10 jobs at once on 8 cores: its two faults share the job slots, and
# with 8 the ratio_units fault's model bench ran four corners and then the fifth alone (237 of the
# faults' 266 s in the run at e377a53, 271 of 308 s in the one at bcea997).
CHANNEL_JOBS := $(shell echo $$(( $(JOBS) * 5 / 4 )))
test: setup extracted
	$(PYTHON) -m pytest -q tests
	@rm -rf build/signoff-logs; mkdir -p build/signoff-logs
	@start=$$(date +%s); status=0; \
	for config in $(filter-out signoff/rivaq.toml,$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/signoff-logs/$$name.log 2>&1; echo $$? > build/signoff-logs/$$name.rc ) & \
	done; \
	echo "signoff run -j $(CHANNEL_JOBS) signoff/rivaq.toml"; signoff run -j $(CHANNEL_JOBS) signoff/rivaq.toml || status=1; \
	wait; \
	for config in $(filter-out signoff/rivaq.toml,$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/signoff-logs/$$name.log; \
	  [ "$$(cat build/signoff-logs/$$name.rc)" = 0 ] || status=1; \
	done; \
	echo "Whole sign-off: $$(( $$(date +%s) - start )) s of wall time on $$(nproc) cores"; \
	echo "Open items in signoff/pending:"; cat signoff/pending; \
	exit $$status

train: setup extracted
	signoff sim signoff/rivaq.toml train --corner tt
	$(PYTHON) -m rivaq.plot_train $(TRAIN_RUN)/train.txt doc/train_tt.png

# The model bench at typical, then both ranges by its model and their INL; the high range's
# transistor figures from an inl bench run in INL_RUN, where there is one
MODEL_RUN := build/model-tt
INL_RUN ?= build/inl-tt
linearity: setup extracted
	signoff sim signoff/rivaq.toml model --corner tt --out $(MODEL_RUN)
	$(PYTHON) -m rivaq.plot_linearity $(MODEL_RUN) doc/linearity.png $(wildcard $(INL_RUN))

# A 662 keV stream through BGO, a SiPM and the channel's model at tt (the model bench's run above)
spectrum: setup extracted
	signoff sim signoff/rivaq.toml model --corner tt --out $(MODEL_RUN)
	$(PYTHON) -m rivaq.spectrum --model $$(find $(MODEL_RUN) -name model.json) --plot doc/spectrum.png

layout: $(ARRAY_GDS)

# The kit's PCell library writes its modules to the temporary folder under fixed names: two builds
# at once (the layout faults) raced on them, so each build has its own.
$(ARRAY_GDS): layout/unit_array.py
	mkdir -p build/layout
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -rd output=$@ -r layout/unit_array.py; \
	  status=$$?; rm -rf $$scratch; exit $$status

# Magic's extraction, one device a finger, reduced to one device a unit for the channel's benches
extracted: $(ARRAY_UNITS)

$(ARRAY_UNITS): $(ARRAY_GDS) layout/merge_fingers.py
	signoff extract signoff/unit_array.toml unit_array
	$(PYTHON) layout/merge_fingers.py build/extracted/unit_array.spice $@

layout-plot: setup layout
	$(PYTHON) layout/plot_unit_array.py $(ARRAY_GDS) doc/unit_array.png

crossings: setup extracted
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; true'
	$(PYTHON) -m rivaq.crossings build/crossings "$(CROSSING_BENCHES)" "$(CROSSINGS)" > build/crossings/table.md
	cat build/crossings/table.md

mismatch-corners: setup extracted
	mkdir -p build/mismatch
	for corner in $(MISMATCH_CORNERS); do echo $$corner; done | \
	  xargs -P 2 -L 1 sh -c 'signoff sim signoff/rivaq.toml mismatch --corner $$0 --samples 30 --out build/mismatch/mismatch-$$0 > build/mismatch/mismatch-$$0.log 2>&1; true'
	$(PYTHON) -m rivaq.crossings build/mismatch mismatch "$(MISMATCH_CORNERS)" > build/mismatch/table.md
	cat build/mismatch/table.md

# Both stability sweeps at every corner: on the block fixtures (the sign-off's stab bench) and on the
# whole channel (stab_channel), with the table of their margins point by point.
stab-compare: setup extracted
	mkdir -p build/stab-compare
	for corner in $(CORNERS); do for bench in stab stab_channel; do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'signoff sim signoff/rivaq.toml $$0 --corner $$1 --out build/stab-compare/$$0-$$1 > build/stab-compare/$$0-$$1.log 2>&1; true'
	$(PYTHON) -m rivaq.stab_fixtures --compare build/stab-compare $(CORNERS) > build/stab-compare/table.md
	cat build/stab-compare/table.md

trim-fixture: extracted
	@for corner in $(CORNERS); do \
		signoff sim signoff/rivaq.toml trim_fixture --corner $$corner --out build/trim_fixture/$$corner || exit 1; \
	done

# The datasheet's noise and ripple plots: tt and the worst corner of each. A run whose row misses
# exits non-zero but still leaves its record; the plot fails on a missing one.
plots: setup extracted
	mkdir -p build/plots
	printf '%s\n' "noise tt" "noise ff_hot" "ripple_sweep tt" "ripple_sweep ss_hot" | \
	  xargs -P 4 -L 1 sh -c 'signoff sim signoff/rivaq.toml $$0 --corner $$1 --out build/plots/$$0-$$1 > build/plots/$$0-$$1.log 2>&1; true'
	$(PYTHON) -m rivaq.plot_datasheet doc/noise_ripple.png "tt=build/plots/noise-tt,ff_hot=build/plots/noise-ff_hot" \
	  "tt=build/plots/ripple_sweep-tt,ss_hot=build/plots/ripple_sweep-ss_hot"

# The unit array's output current noise per 2qI and its mirror's transfer, at one corner
# (doc/open_rows.md, "Why the array gives more than 2 x 2qI_Q")
CORNER ?= ff_hot
array-noise: extracted
	signoff sim signoff/rivaq.toml array_noise --corner $(CORNER) --out build/array-noise-$(CORNER)

# The noise bench at one corner (CORNER, above), its input noise by group of devices
# (rivaq/noise_breakdown.py); the bench writes the table into its run folder.
noise-breakdown: extracted
	signoff sim signoff/rivaq.toml noise_breakdown --corner $(CORNER) --out build/noise-breakdown-$(CORNER)
	cat build/noise-breakdown-$(CORNER)/spec/noise_breakdown/$(CORNER)/noise_breakdown.md
