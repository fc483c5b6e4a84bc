# EUCLOS: loss-of-signal detector IP on SKY130. Builds from source; `make test` is the test command.
#   make chain     the main job: the whole chain at typical, printing SD timing (sd_burst bench)
#   make test      venv, decoder RTL and netlists from source, pytest, the decoder's logic bench
#   make flow      the decoder through the stock OpenROAD flow (flow/logic_flow.sh; build/flow)
#   make layout    the drawn comparator: build/layout/comparator.gds (make layout-png: its PNG in docs/)
#   make signoff   signoff run on the configuration (minutes; only SIGNOFF PASS is signed off)
#   make crossings, make mismatch-record, make zero-sigma, make model-hist, make slow-ramps,
#   make release-record, make release-sweep, make margin-record, make late-release: the recorded
#                  runs outside CI; each writes its committed table in records/ (see records/*.py)
SHELL := bash
export TMPDIR := /tmp
export TERM := xterm
PY := build/venv/bin/python
CONFIG := signoff/euclos.toml

.PHONY: all venv netlists schematics test chain signoff string logic-sim flow clean crossings mismatch-record zero-sigma model-hist slow-ramps release-record release-sweep margin-record late-release layout layout-png signoff-all datasheet
all: netlists

build/venv/done: model/pyproject.toml
	python3 -m venv build/venv
	build/venv/bin/pip install -q pytest
	build/venv/bin/pip install -q -e model
	touch $@
venv: build/venv/done

build/rtl/thr_decoder.v: rtl/thr_decoder.sv rtl/synth.tcl
	mkdir -p build/rtl
	yosys -q -c rtl/synth.tcl > build/rtl/synth.log

build/design/thr_decoder.spice: build/rtl/thr_decoder.v design/gates_to_spice.py
	mkdir -p build/design
	python3 design/gates_to_spice.py build/rtl/thr_decoder.v $@

# xschem leaf cells: typed from the hand-written SPICE (design/spice_to_xschem.py, committed beside
# it), then netlisted by xschem; that netlist is what the benches simulate.
XCELLS := squarer gmc_filter tap_buffer bias comparator thr_string
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
build/xschem/%.spice: design/%.spice design/spice_to_xschem.py
	mkdir -p build/xschem "$$HOME/.xschem"
	python3 design/spice_to_xschem.py design/$*.spice design
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice design/$*.sch > build/xschem/$*.log 2>&1
	grep -q '^.subckt $*' $@
schematics: $(XCELLS:%=build/xschem/%.spice)

netlists: build/design/thr_decoder.spice schematics layout

# The threshold string is typed out from the measured squarer transfer (see design/thr_taps.py).
string:
	python3 design/thr_taps.py > design/thr_string.spice

# The comparator drawn in Magic Tcl (layout/comparator.tcl): the GDS under build/ (never
# committed). `make layout-png` renders the small PNG committed in docs/ (layout/png.py, with
# KLayout's Python module in $PYTHON_EXE).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
build/layout/comparator.gds: layout/comparator.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $@
layout: build/layout/comparator.gds
layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/comparator.gds docs/comparator_layout.png

logic-sim: build/rtl/thr_decoder.v
	bash rtl/logic_sim.sh

# The decoder's gate netlist through OpenROAD-flow-scripts ($$FLOW_HOME, sky130hd) and KLayout's
# DRC: prints violations and the slow and fast corners' worst slack (the logic_flow bench).
flow: build/rtl/thr_decoder.v
	bash flow/logic_flow.sh

test: venv netlists
	$(PY) -m pytest -q tests
	$(MAKE) logic-sim

chain: venv netlists
	signoff sim $(CONFIG) sd_burst --corner tt

signoff: venv netlists
	signoff run $(CONFIG)

# Recorded runs (outside CI). RECORD_J: cores for signoff; the label names the commit it ran on.
RECORD_J ?= 4
RUN_LABEL = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- design benches model signoff || echo ' with uncommitted changes'), $$(date -u +%F)
CROSSINGS := tt,ff_hot_lv,ss_cold_hv,ff_cold_rhigh,ss_hot_rlow
# signoff sim exits non-zero when a row is missed at a crossing, which the table records (and the
# rows stated at tt alone are judged there too); a bench that failed to measure leaves its values
# out of values.csv, and crossings.py then fails.
crossings: venv netlists
	-signoff sim records/crossings.toml filter_loop tap_buffer_loop cgm_start vr_start levels sd_burst hyst \
	    powerup powerup_slow powerup_1ms --corner $(CROSSINGS) \
	    -j $(RECORD_J) --out build/records/crossings
	-signoff sim records/crossings_comparator.toml cmp_hyst --corner $(CROSSINGS) \
	    -j $(RECORD_J) --out build/records/crossings_comparator
	python3 records/crossings.py "make crossings on $(RUN_LABEL)" \
	    records/crossings.toml:build/records/crossings \
	    records/crossings_comparator.toml:build/records/crossings_comparator > build/records/crossings.md
	cp build/records/crossings.md records/crossings.md

mismatch-record: venv netlists
	signoff sim records/mismatch.toml levels --corner tt --samples 30 -j $(RECORD_J) --out build/records/mismatch
	python3 records/mismatch.py "make mismatch-record on $(RUN_LABEL)" build/records/mismatch > build/records/mismatch.md
	cp build/records/mismatch.md records/mismatch.md

zero-sigma: venv netlists
	signoff sim records/zero_sigma.toml zero_sigma --corner tt -j 1 --out build/records/zero_sigma
	python3 records/zero_sigma.py "make zero-sigma on $(RUN_LABEL)" build/records/zero_sigma > build/records/zero_sigma.md
	cp build/records/zero_sigma.md records/zero_sigma.md

# The behavioural model's assert and deassert histograms from slow ramps at each corner (the
# model_chatter bench at the four corners); records/model_hist.py writes the table and the PNG
# (matplotlib, installed into the venv for this record only).
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_cold
model-hist: venv netlists
	rm -rf build/records/model_hist
	-signoff sim $(CONFIG) model_chatter --corner $(MODEL_CORNERS) -j $(RECORD_J) --out build/records/model_hist
	$(PY) -m pip install -q matplotlib
	$(PY) records/model_hist.py "make model-hist on $(RUN_LABEL)" build/records/model_hist \
	    build/records/model_hist.png > build/records/model_hist.md
	cp build/records/model_hist.md records/model_hist.md
	cp build/records/model_hist.png records/model_hist.png

# The datasheet (outside CI): from the last `signoff run` of each configuration (make signoff-all
# runs both), docs/datasheet.py writes docs/datasheet.md and its plots; matplotlib is installed
# into the venv for it alone.
DATASHEET_LABEL = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- design benches model signoff layout || echo ' with uncommitted changes'), $$(date -u +%F)
build/venv/matplotlib: build/venv/done
	build/venv/bin/pip install -q matplotlib
	touch $@
signoff-all: venv netlists
	signoff run signoff/euclos.toml -j $(RECORD_J)
	signoff run signoff/comparator.toml -j $(RECORD_J)
datasheet: build/venv/matplotlib
	rm -rf build/signoff-cin
	signoff sim signoff/euclos.toml cin --corner tt,ss_hot,ss_cold,ff_cold -j $(RECORD_J) --out build/signoff-cin
	build/venv/bin/python docs/datasheet.py "signoff runs on $(DATASHEET_LABEL)" build/signoff/euclos build/signoff/comparator \
	    build/signoff-cin

# Slow amplitude ramps through the whole chain (design review D9): SD's edges at ss_hot and ff_cold,
# threshold codes 8 and 0, hysteresis codes 0-2. a_mv is the code's assert level at that corner at
# hysteresis code 4, from the spec run's levels bench (README); the deck ramps in fractions of it.
# A run that misses (edges other than 2) or gives no figure stays in the table.
# Each run is CORNER:THRESHOLD_CODE:A_MV; signoff sim exits non-zero on a miss, which the table records.
RAMP_RUNS := ss_hot:8:93.02 ff_cold:8:79.55 ss_hot:0:43.15 ff_cold:0:36.83
slow-ramps: venv netlists
	rm -rf build/records/slow_ramps
	for run in $(RAMP_RUNS); do IFS=: read -r corner thr level <<< "$$run"; \
	    signoff sim records/slow_ramps.toml slow_ramp --corner $$corner --at thr=$$thr --at a_mv=$$level \
	        --at hyst=0,1,2 -j $(RECORD_J) --out build/records/slow_ramps/$$corner-$$thr || true; \
	done
	python3 records/slow_ramps.py "make slow-ramps on $(RUN_LABEL)" ss_hot,ff_cold 8,0 0,1,2 \
	    build/records/slow_ramps/* > build/records/slow_ramps.md
	cp build/records/slow_ramps.md records/slow_ramps.md

# The release under mismatch at hysteresis codes 7 down to 0 in one transient (release_codes), 30
# samples at ss_hot and ss_cold, threshold codes 0-2. Each run is THRESHOLD_CODE:A_MV, A_MV the
# code's assert level at tt (levels bench at tt on 5968b0c). Narrow it with RELEASE_CORNERS and
# RELEASE_RUNS; a run that is missing or gives no figure stays in the table as a miss.
RELEASE_CORNERS ?= ss_hot,ss_cold
RELEASE_RUNS ?= 0:39.34 1:43.28 2:47.61
release-record: venv netlists
	rm -rf build/records/release_mc
	for run in $(RELEASE_RUNS); do IFS=: read -r thr level <<< "$$run"; \
	    signoff sim records/release_mc.toml release_codes --corner $(RELEASE_CORNERS) --samples 30 \
	        --at thr=$$thr --at a_mv=$$level -j $(RECORD_J) --out build/records/release_mc/thr$$thr || true; \
	done
	python3 records/release_mc.py "make release-record on $(RUN_LABEL)" $(RELEASE_CORNERS) \
	    $$(for run in $(RELEASE_RUNS); do printf '%s,' "$${run%%:*}"; done | sed 's/,$$//') \
	    build/records/release_mc/* > build/records/release_mc.md
	cp build/records/release_mc.md records/release_mc.md

# Release time against burst amplitude at threshold codes 0 and 15 (the deassert_max deck through
# records/release_sweep.toml), at tt and ss_hot; a burst below a code's assert level stays in the
# table as "not set".
SWEEP_CORNERS := tt,ss_hot
SWEEP_AMPS := 40,60,80,120,160,200,240
release-sweep: venv netlists
	rm -rf build/records/release_sweep
	-signoff sim records/release_sweep.toml release_sweep --corner $(SWEEP_CORNERS) --at a_mv=$(SWEEP_AMPS) \
	    -j $(RECORD_J) --out build/records/release_sweep
	python3 records/release_sweep.py "make release-sweep on $(RUN_LABEL)" $(SWEEP_CORNERS) $(SWEEP_AMPS) \
	    build/records/release_sweep > build/records/release_sweep.md
	cp build/records/release_sweep.md records/release_sweep.md

# The code-0 rest margin (rest_margin in records/margin.toml) with 300 samples at ss_hot and
# ss_cold, each signoff call timed for the record's CPU cost (records/margin.py). The CI rows
# rest_margin_* read the same margin from release_mc's rest window.
MARGIN_CORNERS := ss_hot,ss_cold
MARGIN_SAMPLES := 300
margin-record: venv netlists
	rm -rf build/records/margin
	mkdir -p build/records/margin
	for corner in $$(echo $(MARGIN_CORNERS) | tr , ' '); do \
	    /usr/bin/time -f '%U %S %e' -o build/records/margin/$$corner.time \
	        signoff sim records/margin.toml rest_margin --corner $$corner --samples $(MARGIN_SAMPLES) \
	        -j $(RECORD_J) --out build/records/margin/$$corner || true; \
	done
	$(PY) records/margin.py "make margin-record on $(RUN_LABEL)" $(MARGIN_CORNERS) $(MARGIN_SAMPLES) \
	    build/records/margin > build/records/margin.md
	cp build/records/margin.md records/margin.md

# The late-release fraction per hysteresis and threshold code: the model's release thresholds at
# ss_hot and ss_cold (records/late_release.toml) against the margins of `make margin-record`, run
# first, and the comparator's own spread (cmp_offset, 30 samples); records/late_release.py also
# checks them against records/release_mc.md.
late-release: venv netlists
	rm -rf build/records/late_release build/records/late_release_cmp
	-signoff sim records/late_release.toml late_release --corner $(MARGIN_CORNERS) -j $(RECORD_J) \
	    --out build/records/late_release
	-signoff sim $(CONFIG) cmp_offset --corner $(MARGIN_CORNERS) --samples 30 -j $(RECORD_J) \
	    --out build/records/late_release_cmp
	$(PY) records/late_release.py "make late-release on $(RUN_LABEL)" $(MARGIN_CORNERS) \
	    build/records/late_release build/records/margin records/release_mc.md \
	    build/records/late_release_cmp > build/records/late_release.md
	cp build/records/late_release.md records/late_release.md

clean:
	rm -rf build
