CONFIG := signoff/detector.toml
PYTHON := python3
DEPS := build/deps.stamp
GDS := build/gds/mult_core.gds
# ngspice runs at a time for crossings, sweeps and results, two unless given
# (make crossings JOBS=8 on an idle machine)
JOBS := 2

.PHONY: run test deps layout layout-png crossings sweeps results trim-drift datasheet signoff clean

# channel at typical, 5 uA tone on 200 uA DC: prints idd_ua and reading_mv
run: $(DEPS) $(GDS)
	signoff sim $(CONFIG) supply --corner tt

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS) $(GDS)
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# drawn mult_core, simulated extracted by every channel bench
layout: $(GDS)

$(GDS): layout/mult_core.py $(DEPS)
	$(PYTHON) layout/mult_core.py $@

layout-png: $(GDS)
	$(PYTHON) layout/plot.py $< doc/mult_core_layout.png

# Python packages from pyproject.toml; the stamp keeps pip off the network
# until pyproject.toml changes
deps: $(DEPS)

$(DEPS): pyproject.toml
	$(PYTHON) -m pip install --quiet -e ".[test,layout,plot]"
	mkdir -p $(dir $@)
	touch $@

# one short bench for each block at the crossings (the level shifters and the
# trims' DC benches among them), the loops and the no-tone
# start with the standby current at both DC ends, and the offset mismatch run
# at the outer corners
SWEEP := sweeps/crossings.toml
CROSSINGS := ss_3v0_cold_bcs,ff_3v0_hot_bcs,ff_3v6_hot_wcs,ss_3v6_cold_wcs
CROSSING_BENCHES := supply follower_loop startup hd3 dcstep level_up offset_dac gain_dac
CROSSING_LOOPS := tia_loop restore_loop

# Every run goes ahead even after a failure, so that the tables are complete,
# and the target fails at the end.
crossings: $(DEPS) $(GDS)
	status=0; \
	signoff sim $(SWEEP) $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) \
	  --out build/crossings/blocks || status=1; \
	signoff sim $(SWEEP) $(CROSSING_LOOPS) --corner $(CROSSINGS) --at idc=2e-5,4e-4 \
	  -j $(JOBS) --out build/crossings/loops || status=1; \
	signoff sim $(SWEEP) start --corner tt,slow_cold,fast_hot,$(CROSSINGS) \
	  --at idc=2e-5,4e-4 -j $(JOBS) --out build/crossings/start || status=1; \
	for corner in slow_cold fast_hot; do \
	  signoff sim $(CONFIG) offset --corner $$corner --samples 30 -j $(JOBS) \
	    --out build/crossings/offset_$$corner || status=1; \
	done; \
	exit $$status

# the model's long sweeps at the three corners, each corner's parameters taken
# from the block benches there; doc/results/model_*.csv record the run, and a
# failed point is written as failed
SWEEPS_CONFIG := sweeps/model.toml
SWEEPS_COMMAND := signoff sim $(SWEEPS_CONFIG) sweeps --corner tt,slow_cold,fast_hot -j $(JOBS) --out build/sweeps

sweeps: $(DEPS) $(GDS)
	status=0; \
	$(SWEEPS_COMMAND) || status=1; \
	$(PYTHON) -m lunartone.sweeps collect build/sweeps doc/results "$(SWEEPS_COMMAND)" || status=1; \
	exit $$status

# Transistor results for the datasheet, outside CI. The waveforms stay under
# build/results and the reduced CSV files go to doc/results. A failed run is
# written as a failed row and fails the target at the end.
results: $(DEPS) $(GDS)
	$(PYTHON) -m lunartone.results --jobs $(JOBS)

# trimmed offset at -40 and 85 C with each sample's code found at 27 C,
# 30 samples at tt, into doc/results/trim_drift.csv (outside CI)
trim-drift: $(DEPS) $(GDS)
	$(PYTHON) -m lunartone.results --jobs $(JOBS) trim_drift

# datasheet curves under doc/ from every CSV in doc/results
datasheet: $(DEPS)
	$(PYTHON) -m lunartone.datasheet

clean:
	rm -rf build
