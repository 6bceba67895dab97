PYTHON ?= python3
CONFIG := signoff/cendual.toml

.PHONY: all cosim logic tables model sim test unit signoff clean

all: cosim

# LOGIC
cosim:
	$(MAKE) -C logic cosim

logic:
	$(MAKE) -C logic test

# SIZING AND MODEL
tables:
	$(PYTHON) sizing/characterize.py

model:
	$(PYTHON) model/cendual_model.py --listed

# TYPICAL STEP RUN
sim: cosim
	signoff sim $(CONFIG) step_core --corner tt
	$(PYTHON) doc/plot_rails.py build/signoff/cendual.sim.step_core/spec/step_core/tt/waves.txt doc/step_core_tt.png

# CI
unit:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run $(CONFIG)

test: cosim logic unit signoff

clean:
	rm -rf build
