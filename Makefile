PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
export TMPDIR := /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff review review_supply_events crossings edges picture datasheet clean

FLOW_NETLIST := build/flow/results/ihp-sg13g2/agref_tar/base/6_final.v

all: build/agref_tar.spice build/testpad_frames.spice build/reset_frames.spice build/events_frames.spice build/vddl_frames.spice build/layout/agref_core.gds build/layout/agref_core_extracted.spice $(FLOW_NETLIST)

build/layout/agref_core.gds: layout/core.py layout/npn_array.py layout/resistor_array.py layout/input_pair.py
	$(KLAYOUT_PYTHON) layout/core.py build/layout

build/layout/agref_core_extracted.spice: build/layout/agref_core.gds layout/no_self_heating.py circuits/agref_core.spice signoff/core.toml
	signoff extract signoff/core.toml agref_core
	$(PYTHON) layout/no_self_heating.py build/extracted/agref_core.spice $@

build/agref_tar.v build/agref_tar.json &: rtl/agref_tar.sv rtl/synth.tcl
	mkdir -p build
	yosys -q -c rtl/synth.tcl

build/agref_tar.spice: build/agref_tar.json agref/tar_spice.py
	$(PYTHON) agref/tar_spice.py build/agref_tar.json build/agref_tar.spice

build/testpad_frames.spice: benches/register_frames.py
	mkdir -p build
	$(PYTHON) benches/register_frames.py $@

build/reset_frames.spice: benches/register_frames.py
	mkdir -p build
	$(PYTHON) benches/register_frames.py --reset $@

build/events_frames.spice: benches/register_frames.py
	mkdir -p build
	$(PYTHON) benches/register_frames.py --events $@

build/vddl_frames.spice: benches/register_frames.py
	mkdir -p build
	$(PYTHON) benches/register_frames.py --vddl $@

# The register's stock OpenROAD flow runs from build/flow, because it writes
# scratch files into its working directory. signoff's tar_flow bench
# (flow/run.py) times the routed netlist at each Liberty corner, and tar_rtl
# simulates it beside the Yosys netlist.
$(FLOW_NETLIST): rtl/agref_tar.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)
	mkdir -p build/flow
	cd build/flow && $(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk NUM_CORES=2 finish > flow.log 2>&1 \
	  || { tail -20 flow.log; exit 1; }
	touch $@

# the datasheet, its plots and the tester's limits in doc/ are committed; remake
# them from a finished signoff run of the same commit
RUN ?= signoff run signoff/agref.toml at commit $(shell git rev-parse --short HEAD)

datasheet:
	$(PYTHON) doc/make_plots.py build/signoff/agref/spec
	$(PYTHON) doc/make_datasheet.py build/signoff/agref "$(RUN)"
	$(PYTHON) -m agref.testlimits --source "$(RUN)" --startup build/signoff/agref/spec/startup \
	  build/signoff/agref/spec/model/*/parameters.json > build/test_limits.md
	mv build/test_limits.md doc/test_limits.md

# the layout picture in doc/ is committed; remake it after a layout change
picture: build/layout/agref_core.gds
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/agref_core.gds doc/core_layout.png

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "OPEN ITEMS (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

# crossings of the specification's ranges outside the sign-off corners, which
# CI does not run; doc/crossings.md keeps their figures
CROSSINGS := ss_hot_low ff_cold_low fast_hot_low ss_fast_passives ff_slow_passives \
  ff_cold_high_slow_res ss_hot_low_fast_res
CROSSING_BENCHES := startup loop noise testpad
SKEWED_CROSSINGS := sf_hot fs_hot sf_cold fs_cold
SKEWED_BENCHES := loop

CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(corner).log)) \
  $(foreach corner,$(SKEWED_CROSSINGS),$(foreach bench,$(SKEWED_BENCHES),build/crossings/$(bench).$(corner).log))
HEADROOM_RUNS := $(foreach corner,$(CROSSINGS) $(SKEWED_CROSSINGS),build/crossings/headroom.$(corner).log)
bench_of = $(word 1,$(subst ., ,$(1)))
corner_of = $(word 2,$(subst ., ,$(1)))

# each run has its own folder, so `make -j3 crossings` runs three at once
crossings: $(CROSSING_RUNS) $(HEADROOM_RUNS)
	cat $^ | grep -v '^Not a sign-off' > build/crossings.log
	cat build/crossings.log
	# a missed row is recorded in doc/crossings.md; a run that gave no value fails here
	! grep -q 'gave no value' build/crossings.log

build/crossings/%.log: all
	mkdir -p build/crossings
	signoff sim crossings/crossings.toml $(call bench_of,$*) --corner $(call corner_of,$*) --samples 0 \
	  --out build/scratch/crossings/$* > $@.part 2>&1 \
	  || echo "CROSSING MISSED OR FAILED: $(call bench_of,$*) at $(call corner_of,$*)" >> $@.part
	mv $@.part $@

# headroom probes the core's M1 and M2 by name, so it runs on the schematic
# core; no row judges it, so a run without its figure is caught here
build/crossings/headroom.%.log: all
	mkdir -p build/crossings
	signoff sim crossings/crossings.toml headroom --corner $* --schematic --samples 0 \
	  --out build/scratch/crossings/headroom.$* > $@.part 2>&1 || true
	grep -q "^headroom $*: .*least_headroom_mv=" $@.part \
	  || echo "CROSSING FAILED: headroom at $* gave no value" >> $@.part
	mv $@.part $@

# power-on ramps and supply dips over the specification's ranges, which CI runs
# only at the rows' own points; agref/edges.py writes the record into
# doc/crossings.md. A narrower sweep overrides the lists and writes elsewhere:
# make edges EDGE_CORNERS=tt EDGE_TEMPS=85 EDGE_RAMPS="10u 100u" EDGE_EDGES=1u EDGE_DIPS=0.7_0.8 EDGE_DOC=build/edges.md
EDGE_CORNERS := tt slow_cold fast_hot
EDGE_TEMPS := -40 85
EDGE_RAMPS := 1u 2u 3u 5u 7u 10u 20u 30u 50u 70u 100u 200u 300u 500u 700u 1m
EDGE_EDGES := 1u 2u 5u 10u
EDGE_DOC := doc/crossings.md

# fastdip makes two dips in one run, so the levels go in pairs (FIRST_SECOND)
EDGE_DIPS := 0.5_0.6 0.7_0.8 0.9_1.0 1.1_1.2 1.3_1.4 1.5_1.6 1.7_1.8 1.9_2.0 2.2_2.4 2.6_2.8

EDGE_RAMP_RUNS := $(foreach corner,$(EDGE_CORNERS),$(foreach temp,$(EDGE_TEMPS),$(foreach ramp,$(EDGE_RAMPS),\
  build/edges/fastramp/$(corner)/$(temp)/$(ramp).log)))
EDGE_DIP_RUNS := $(foreach corner,$(EDGE_CORNERS),$(foreach temp,$(EDGE_TEMPS),$(foreach edge,$(EDGE_EDGES),\
  $(foreach dips,$(EDGE_DIPS),build/edges/fastdip/$(corner)/$(temp)/$(edge)/$(dips).log))))
part = $(word $(1),$(subst /, ,$(2)))
level = $(word $(1),$(subst _, ,$(2)))

# the record names the commit, and says so when the circuits or benches differ from it
EDGE_COMMIT = $(shell git rev-parse --short HEAD)
EDGE_CHANGED = $(if $(shell git status --porcelain -- circuits benches layout rtl signoff),--uncommitted)

# each run is one simulation in its own folder, so `make -j6 edges` runs six at once
edges: $(EDGE_RAMP_RUNS) $(EDGE_DIP_RUNS)
	$(PYTHON) -m agref.edges --doc $(EDGE_DOC) --commit $(EDGE_COMMIT) $(EDGE_CHANGED) \
	  --command 'make edges $(MAKEOVERRIDES)' $^

# signoff sim exits non-zero on a missed row, which the record reports, so only
# a run without its figures stops make. Its log stays behind as .part.
build/edges/fastramp/%.log: all
	mkdir -p $(@D)
	signoff sim signoff/agref.toml fastramp --corner $(call part,1,$*) --samples 0 \
	  --at temp=$(call part,2,$*) --at ramp=$(call part,3,$*) \
	  --out build/scratch/edges/fastramp/$* > $@.part 2>&1 || true
	grep -q '^fastramp .*fast_ramp_peak_v=[-0-9.]' $@.part \
	  || { echo "EDGE RUN FAILED: fastramp $* gave no value, see $@.part"; exit 1; }
	mv $@.part $@

build/edges/fastdip/%.log: all
	mkdir -p $(@D)
	signoff sim signoff/agref.toml fastdip --corner $(call part,1,$*) --samples 0 \
	  --at temp=$(call part,2,$*) --at edge=$(call part,3,$*) \
	  --at first=$(call level,1,$(call part,4,$*)) --at second=$(call level,2,$(call part,4,$*)) \
	  --out build/scratch/edges/fastdip/$* > $@.part 2>&1 || true
	grep -q '^fastdip .*second_dip_recovery_pct=[-0-9.]' $@.part \
	  || { echo "EDGE RUN FAILED: fastdip $* gave no value, see $@.part"; exit 1; }
	mv $@.part $@

# review runs, which no row judges. The skewed-pair runs patch a copy, and the
# skew moves vout by its offset times the noise gain, so the vout rows miss by
# design. What is read is vr3_mv, which shows the core conducts.
review: all review_supply_events
	signoff sim signoff/agref.toml vbe --corner tt
	signoff sim signoff/agref.toml npn_mismatch --corner tt --samples 3
	rm -rf build/review_skew
	mkdir -p build/review_skew/build
	git ls-files | tar cf - -T - | tar xf - -C build/review_skew
	cp build/agref_tar.spice build/review_skew/build/
	cd build/review_skew && patch -p1 < tests/cases/skewed_pair.patch
	cd build/review_skew && for corner in slow_cold fast_hot; do for bench in startup slowramp; do \
	  signoff sim signoff/agref.toml $$bench --corner $$corner --schematic --samples 0 > $$bench.$$corner.log 2>&1; \
	  grep "^$$bench" $$bench.$$corner.log; grep -q "^$$bench $$corner: .*vr3_mv=" $$bench.$$corner.log || exit 1; \
	done; done

# SUPPLY EVENTS WITH A SOURCE SELECTED
# The ramp with VBE selected from 300 us to 3 ms at slow_cold with mismatch
# samples, and the pad and level shifters through a loss of vddl. A row that
# misses is recorded in doc/design_review.rst, and a run without its figures
# fails here. CORES=N limits the cores of each signoff sim.
CORES ?=
SUPPLY_CORNERS := tt slow_cold fast_hot
EVENT_RAMPS := 300u,1m,3m
EVENT_SAMPLES := 10
VDDL_FIGURES := shifter_min_v shifter_after_v shifter_off_max_v pad_err_uv pad_drift_mv pad_end_mv

review_supply_events: all
	mkdir -p build/review
	signoff sim signoff/agref.toml events --corner slow_cold --samples $(EVENT_SAMPLES) --at ramp=$(EVENT_RAMPS) \
	  $(if $(CORES),-j $(CORES)) --out build/review/events > build/review/events.log 2>&1 \
	  || echo "SUPPLY EVENT ROW MISSED OR RUN FAILED: events" >> build/review/events.log
	for corner in $(SUPPLY_CORNERS); do \
	  signoff sim signoff/agref.toml vddlloss --corner $$corner --samples 0 $(if $(CORES),-j $(CORES)) \
	    --out build/review/vddlloss.$$corner > build/review/vddlloss.$$corner.log 2>&1 \
	    || echo "SUPPLY EVENT ROW MISSED OR RUN FAILED: vddlloss at $$corner" >> build/review/vddlloss.$$corner.log; \
	done
	grep '^events\|^row\|MISSED' build/review/events.log
	for corner in $(SUPPLY_CORNERS); do \
	  grep '^row\|MISSED' build/review/vddlloss.$$corner.log; \
	  for figure in vref_peak_v vref_step_pct vref_recovery_pct $(VDDL_FIGURES); do \
	    grep "^$$figure = " build/review/vddlloss.$$corner/spec/vddlloss/$$corner/run.log | sed "s/^/vddlloss $$corner: /"; \
	  done; \
	done
	test "$$(grep -c '^events slow_cold ramp=[0-9a-z]*: .*ramp_peak_v=' build/review/events.log)" = 3
	! grep -q 'runs\? failed\|gave no value' build/review/events.log build/review/vddlloss.*.log
	for corner in $(SUPPLY_CORNERS); do for figure in $(VDDL_FIGURES); do \
	  grep -q "^$$figure = " build/review/vddlloss.$$corner/spec/vddlloss/$$corner/run.log || exit 1; \
	done; done

clean:
	rm -rf build
