PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/gerlna.toml
BENCH ?= lna
CORNER ?= tt

.PHONY: deps run test sim signoff lock clean crossings gds picture plots

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

run: deps
	PYTHONPATH=. $(PYTHON) benches/lna.py

test: deps
	$(PYTHON) -m pytest -q tests

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

gds:
	$(PYTHON_EXE) layout/gerlna_core.py

picture: gds
	$(PYTHON_EXE) layout/picture.py

plots: gds
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

CROSSINGS := fast_hot_low slow_fast_passives fast_slow_passives slow_cold_high
CROSSING_BENCHES := lna loop servo startup supply largesignal cancel

crossings: gds
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner; \
	done; done
