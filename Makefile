VENV := build/venv
PYTHON := $(VENV)/bin/python
CORES := $(shell nproc)
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all convert tables test pytest signoff layout extracted drc layout-png crossings park encoder flow datasheet-plots clean

all: convert

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# main job: the whole circuit locks and converts at the typical corner
convert: $(VENV)/ready
	signoff sim signoff/anktick.toml convert --corner typical

tables: $(VENV)/ready
	$(PYTHON) -m anktick.tables tables

test: pytest signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# every configuration, whole; signoff exits non-zero on SIGNOFF FAIL or ERROR
# signoff builds nothing, so the drawn leaves and the core are made first
# the configurations run side by side, because the array's configuration is four long runs of
# the extracted core, which would leave most cores idle after the models one. Its two cores are
# taken from the others' share, so that no run waits for a core and meets its time-out. Each log
# is printed once all have finished.
ARRAY_CORES := 2

signoff: $(VENV)/ready layout extracted
	@mkdir -p build/logs; pids=""; \
	for config in signoff/*.toml; do \
		case $$config in \
		*.limits.toml) continue ;; \
		signoff/vernier_array.toml) jobs=$(ARRAY_CORES) ;; \
		*) jobs=$$(( $(CORES) - $(ARRAY_CORES) )) ;; \
		esac; \
		name=$$(basename $$config .toml); \
		signoff run $$config -j $$jobs > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/logs/*.log; exit $$status

# encoder: Icarus benches against the model's vectors, and the stock OpenROAD flow on two cores
encoder: $(VENV)/ready
	$(PYTHON) -m anktick.encoder_bench build/encoder

flow: $(VENV)/ready
	NUM_CORES=2 $(PYTHON) -m anktick.flow_bench build

# drawn leaves of the Vernier array, the row-end tiles, and the stage tiles and core abutted from them, into build/gds
LEAVES := stage_pair_odd stage_pair_even arbiter_odd arbiter_even replica_stage_odd replica_stage_even end_detect
TILES := start_tile end_pair_odd clock_buffer vernier_stage_odd vernier_stage_even vernier_array
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

layout: $(VENV)/ready
	$(PYTHON) layout/anktick_layout.py --out build/gds --core

# Magic's extraction of the drawn core, which the model bench compares with its mean transfer
extracted: layout
	signoff extract signoff/vernier_array.toml vernier_array

# the kit's KLayout deck on one thread, failing on any error
drc: layout
	$(KLAYOUT_PYTHON) layout/drc.py --out build/drc $(LEAVES:%=build/gds/%.gds) $(TILES:%=build/gds/%.gds)

layout-png: layout
	$(PYTHON) layout/plot_layout.py build/gds/vernier_array.gds --out doc

# runs outside CI beyond the specification's corners, recorded in the design notes
# the enable and pump crossings run at typical, fast_cold and the corners of largest and smallest K
CROSSING_CORNERS := typical,fast_cold,fast_bcs_cold_low,slow_wcs_hot_high

crossings: $(VENV)/ready
	signoff sim signoff/crossings/crossings.toml dll --corner fast_bcs_cold_low,fast_hot_low,slow_wcs_hot_high --out build/crossings/dll
	signoff sim signoff/crossings/crossings.toml dll_enable_pulse --corner $(CROSSING_CORNERS) --at en_low=3n,30n --out build/crossings/enable_pulse
	signoff sim signoff/crossings/crossings.toml dll_pump_skew --corner $(CROSSING_CORNERS) --at pump_skew=0.05,-0.05 --out build/crossings/pump_skew
	signoff sim signoff/crossings/crossings.toml array --corner typical --samples 10 --out build/crossings/mismatch

# the dll's park from power-up with a plain ibias source and en low, and the lock when en rises
# 100 ns or 15 ns after the supply ramp, outside CI
PARK_CORNERS := typical,slow_hot,slow_cold,fast_cold

park: $(VENV)/ready
	signoff sim signoff/crossings/crossings.toml dll_park --corner $(PARK_CORNERS) --out build/park/low
	signoff sim signoff/crossings/crossings.toml dll_park --corner $(PARK_CORNERS) --at en_time=101n --out build/park/wait
	signoff sim signoff/crossings/crossings.toml dll_park --corner typical,fast_cold --at en_time=16n --out build/park/early

# datasheet plots from kept run folders (ROOT/spec/BENCH/CORNER), e.g. of
# signoff sim signoff/anktick.toml convert --corner typical --out build/sim/convert_typical
# the datasheet's plots in doc/plots are made by this target from the typical runs
CONVERT_RUNS := $(wildcard build/sim/convert_typical/spec/convert/*)
MODEL_RUNS := $(wildcard build/sim/model_typical/spec/model/*)
PLOTS := doc/plots

datasheet-plots: $(VENV)/ready
	$(PYTHON) -m anktick.plots --out $(PLOTS) --convert $(CONVERT_RUNS) $(if $(MODEL_RUNS),--model $(MODEL_RUNS))

clean:
	rm -rf build
