# sadmpd build, tests and sign-off

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/sadmpd.toml

.PHONY: all setup tables size build test signoff margins ci-time cases clean powerup-seed2 netlists dac-steps crossings

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

tables: build/sizing/gmid_pmos_ff_105.csv

build/sizing/gmid_pmos_ff_105.csv: sizing/tables.py
	$(PYTHON) sizing/tables.py

size: tables
	$(PYTHON) sizing/size.py

build: size

test: setup
	$(PYTHON) -m pytest -q

signoff: setup build
	signoff run $(CONFIG) -j $(JOBS)

margins: setup
	$(PYTHON) sizing/margins.py

ci-time:
	$(PYTHON) benches/ci_time.py build/signoff/sadmpd/report.json

netlists:
	$(PYTHON) cells/make_trim.py

powerup-seed2:
	$(PYTHON) records/powerup_seed2.py 3

dac-steps:
	$(PYTHON) records/dac_steps.py 3

crossings:
	$(PYTHON) records/crossings.py 3

cases:
	$(PYTHON) tests/cases/make_trim_tables.py
	$(PYTHON) tests/cases/make_step_tables.py

clean:
	rm -rf build spec
