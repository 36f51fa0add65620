PYTHON_EXE ?= /opt/eda/bin/python3

# PYTHON
# The packages go into a virtual environment under build/, because a system Python that PEP 668 marks as
# externally managed refuses pip. Its bin folder leads the PATH of every recipe, so the python3 of each bench
# that signoff starts is this one too. It sees the system's packages, and pip adds only what is missing.
VENV := build/venv
SYSTEM_PYTHON := $(shell command -v python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3
CONFIG := signoff/gerlna.toml
BENCH ?= lna
CORNER ?= tt
RUN ?= build/signoff/gerlna

.PHONY: deps run test sim signoff tables lock clean crossings gds picture plots characterise yield lef

deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@test -n "$(SYSTEM_PYTHON)" || { echo "make: no python3 on the PATH" >&2; exit 1; }
	$(SYSTEM_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

run: deps
	PYTHONPATH=. $(PYTHON) benches/lna.py

test: deps
	$(PYTHON) -m pytest -q tests

sim: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The run empties its folder first, so the commit taken at its start is written there once it ends
signoff: deps
	commit=$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo -dirty); \
	signoff run $(CONFIG) --out $(RUN) $(if $(JOBS),-j $(JOBS)) $(if $(RELEASE),--release); status=$$?; \
	mkdir -p $(RUN) && echo $$commit > $(RUN)/commit; exit $$status

tables: deps
	$(PYTHON) doc/tables.py --run $(RUN) --config $(CONFIG) $(if $(COMMIT),--commit $(COMMIT))

lock:
	signoff lock

gds:
	$(PYTHON_EXE) layout/gerlna_core.py

build/gds/gerlna.gds:
	$(MAKE) gds

# LEF ABSTRACT
# CI builds build/lef/gerlna.lef alone and compares it with the committed lef/gerlna.lef, so this rule must
# never write into lef/.
build/lef/gerlna.lef: build/gds/gerlna.gds layout/lef.py
	$(PYTHON_EXE) layout/lef.py $< $@

lef: gds
	$(MAKE) build/lef/gerlna.lef
	mkdir -p lef && cp build/lef/gerlna.lef lef/gerlna.lef

picture: gds
	$(PYTHON_EXE) layout/picture.py

plots: deps gds
	$(PYTHON) doc/plots.py

characterise: deps gds
	PYTHONPATH=. $(PYTHON) doc/characterise.py $(if $(REUSE),--reuse)

clean:
	rm -rf build

CROSSINGS := fast_hot_low slow_fast_passives fast_slow_passives slow_cold_high
CROSSING_BENCHES := lna loop servo startup supply largesignal cancel offcurrent wake enable sleepentry

crossings: deps gds
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner; \
	done; done

# TRIM YIELD
# The model's parameters at each corner, the null's spread from the cancel bench's samples and the spread of
# gm2/gm3 from the biasmatch samples, all on the extraction, then the procedure on the model instances.
CORNERS := tt slow_hot slow_cold fast_cold
YIELD_RUNS := build/yield

yield: deps gds
	rm -rf $(YIELD_RUNS) && mkdir -p $(YIELD_RUNS)
	echo $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo -dirty) > $(YIELD_RUNS)/commit
	for corner in $(CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --out $(YIELD_RUNS)/model-$$corner || exit 1; \
		signoff sim $(CONFIG) cancel --corner $$corner --out $(YIELD_RUNS)/cancel-$$corner || exit 1; \
	done
	signoff sim $(CONFIG) model --corner tt --samples 3 --out $(YIELD_RUNS)/model-samples-tt
	signoff sim $(CONFIG) biasmatch --corner tt --out $(YIELD_RUNS)/biasmatch
	$(PYTHON) -m gerlna.trim_yield --runs $(YIELD_RUNS) --out doc/yield.rst
