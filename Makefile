PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/cendual.toml
TIMER := signoff/timer.toml

.PHONY: all cosim logic flow layout reduced layout-plot tables model model-params model-records model-slots presets mismatch sim preset-spread crossed test unit signoff clean

all: cosim

# LOGIC
cosim:
	$(MAKE) -C logic cosim

logic:
	$(MAKE) -C logic test

flow:
	$(MAKE) -C logic flow

# TIMER LAYOUT
layout:
	$(PYTHON_EXE) layout/timer.py

# The converter runs read the drawn timer with its parallel units merged (layout/reduce.py)
reduced: layout
	signoff extract $(TIMER) timer --out build/signoff/timer.reduce
	$(PYTHON_EXE) layout/reduce.py build/extracted/timer.spice build/extracted/timer_reduced.spice

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

# SIZING AND MODEL
tables:
	$(PYTHON) sizing/characterize.py

# The margin table on the model's own parameters, then the level's settling under the return
# law on each corner's block simulations
MODEL_RUNS := build/signoff/cendual.sim.model/spec/model
model: $(MODEL_RUNS)/tt/params.json
	$(PYTHON) model/cendual_model.py --listed
	for corner in tt ss_cold ff_hot; do \
		echo "=== $$corner"; \
		$(PYTHON) model/level.py --params $(MODEL_RUNS)/$$corner/params.json $(LS_SPREAD) || exit 1; \
	done

# The converter benches' starting V_C: the model's steady state at each bench's starting loads,
# on the typical corner's block simulations at 3.3 V; typed into each bench's .param line
presets: $(MODEL_RUNS)/tt/params.json
	$(PYTHON) model/presets.py --params $(MODEL_RUNS)/tt/params.json --vin 3.3

$(MODEL_RUNS)/tt/params.json:
	$(MAKE) model-params

# The plan's 10% for the load sensors, and the worst seed of the lsense_mismatch bench at 60 mA
LS_SPREAD ?= --ls-spread 10 --ls-spread 11.9

# The model on the block simulations of each corner: load plane, line steps, long load
# steps and the datasheet's model curves
model-params: reduced
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3

model-records: model-params
	for corner in tt ss_cold ff_hot; do \
		echo "=== $$corner"; \
		$(PYTHON) model/cendual_model.py --records --params $(MODEL_RUNS)/$$corner/params.json || exit 1; \
	done
	$(PYTHON) doc/plot_model.py $(MODEL_RUNS) doc

# The model slot by slot against a converter run: make model-slots WAVES=... CORNER=tt
CORNER ?= tt
model-slots:
	$(PYTHON) model/slots.py $(WAVES) --params $(MODEL_RUNS)/$(CORNER)/params.json --table

# MISMATCH RECORD
mismatch:
	signoff sim $(CONFIG) mismatch --corner tt,ss_cold,ff_hot --samples 10 -j 2

# SENSE TRIM
SENSE_RUNS := build/signoff/cendual.sim.sense
.PHONY: trim-clock trim-plot

# Seed 1 at tt, trimmed by the bench with CLK stopped and again with CLK running
trim-clock:
	signoff sim $(CONFIG) sense --corner tt --samples 2 -j 2
	$(PYTHON) tester/clock_check.py $(SENSE_RUNS)/spec/sense/tt_sample_1 build/trim_clock --spiceinit $(SENSE_RUNS)/spice

# The plot marks failed runs, so it is drawn before the run's own status is returned
trim-plot:
	signoff sim $(CONFIG) sense --corner tt,ss_cold,ff_hot --samples 10 -j 2; status=$$?; \
	$(PYTHON) doc/plot_trim.py $(SENSE_RUNS)/spec/sense doc/trim_codes.png && exit $$status

# TYPICAL STEP RUN
sim: cosim reduced
	signoff sim $(CONFIG) step_core --corner tt
	$(PYTHON) doc/plot_rails.py build/signoff/cendual.sim.step_core/spec/step_core/tt/waves.txt doc/step_core_tt.png

# PRESET SPREAD
# step_core and step_io at ss_cold from VC at the rails and from 60 mA in the inductor, as four
# 25 us runs, two at a time. PRESETS=inductor SPREAD_BENCHES=step_core runs one of them.
PRESETS ?= rails,inductor
SPREAD_BENCHES ?= step_core,step_io
preset-spread: cosim reduced
	$(PYTHON) benches/preset_spread.py --presets $(PRESETS) --benches $(SPREAD_BENCHES)

# CROSSED CORNERS
# Every block bench at the three locked corners and the seven crossings of the MOS corner, the
# passive corner, the supply and the temperature, outside CI (doc/crossed_corners.rst)
CROSSED_CORNERS := tt,ss_cold,ff_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot,ss_wcs_hot_low,ff_bcs_cold_high,ff_bcs_hot_low
CROSSED_BENCHES := blk_bias blk_drv blk_isense blk_lsense blk_lvl blk_pwm blk_retdet blk_seq blk_timer \
	model_pwm model_sense model_retdet timer
CROSSED_JOBS ?= 4
crossed: cosim
	@status=0; for bench in $(CROSSED_BENCHES); do \
		signoff sim signoff/crossed.toml $$bench --corner $(CROSSED_CORNERS) -j $(CROSSED_JOBS) || status=1; \
	done; exit $$status

# CI
unit:
	$(PYTHON) -m pytest -q tests

signoff: cosim reduced
	signoff run $(TIMER)
	signoff run $(CONFIG)

# Every step runs, and the last line counts them, so CI reads one verdict.
test:
	@passed=0; failed=0; \
	for target in cosim logic unit signoff; do \
		echo "=== $$target"; \
		if $(MAKE) --no-print-directory $$target; then passed=$$((passed + 1)); \
		else failed=$$((failed + 1)); echo "=== $$target failed"; fi; \
	done; \
	echo "=== signoff/pending"; cat signoff/pending; \
	echo "$$passed passed, $$failed failed"; \
	test $$failed -eq 0

clean:
	rm -rf build
