PYTHON ?= python3
CONFIG := signoff/gerlna.toml
BENCH ?= lna
CORNER ?= tt

.PHONY: deps run test sim signoff lock clean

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

clean:
	rm -rf build
