# sadmpd build, tests and sign-off

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/sadmpd.toml

KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all setup tables size layout layout-png model build test signoff margins rules ci-time cases clean netlists powerup-seed2 dac-steps crossings schematic-rows yield plots noise-plots reg reg-png

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest klayout

tables: build/sizing/gmid_pmos_ff_105.csv

build/sizing/gmid_pmos_ff_105.csv: sizing/tables.py
	$(PYTHON) sizing/tables.py

size: tables
	$(PYTHON) sizing/size.py

# One script a drawn block (layout/sheet.py holds what they share). The kit's PCell library
# writes its preprocessed modules under fixed names in the temp folder, so two layouts built
# at once (the planted faults' copies) raced on them. Each build gets a temp folder of its own.
LAYOUT_SCRIPTS := core fb bias lvl trim
DRAWN := sadmpd_ota sadmpd_out sadmpd_fb sadmpd_bias sadmpd_lvl sadmpd_trim
# every sign-off configuration, the channel's first
CONFIGS := sadmpd $(DRAWN)

layout:
	tmp=$$(mktemp -d) && for script in $(LAYOUT_SCRIPTS); do TMPDIR=$$tmp $(KLAYOUT) -zz -r layout/$$script.py || { rm -rf $$tmp; exit 1; }; done; rm -rf $$tmp
	signoff extract signoff/sadmpd_trim.toml sadmpd_trim
	$(PYTHON) layout/without_dummies.py build/extracted/sadmpd_trim.spice build/extracted/sadmpd_trim_active.spice

# doc/img pictures, written only here so that a build leaves the tree clean
layout-png:
	tmp=$$(mktemp -d) && for script in $(LAYOUT_SCRIPTS); do TMPDIR=$$tmp $(KLAYOUT) -zz -rd png=1 -r layout/$$script.py || { rm -rf $$tmp; exit 1; }; done; rm -rf $$tmp

# the Verilog-A model of the amplifier and DAC
model: build/model/sadmpd_amp.osdi

build/model/sadmpd_amp.osdi: model/sadmpd_amp.va
	mkdir -p build/model
	openvaf $< -o $@

build: size layout model reg

# the trim register through the stock OpenROAD flow into build/reg, then its netlist on the
# kit's standard-cell transistors with each routed net's wiring capacitance. A run starts
# from nothing, so no stage is reused.
REG := build/reg
REG_CORES ?= 2

reg:
	rm -rf $(REG)/logs $(REG)/objects $(REG)/reports $(REG)/results $(REG)/flow.log
	bash flow/run.sh $(REG) $(REG_CORES)
	$(PYTHON) flow/write_spice.py $(REG)/results/ihp-sg13g2/sadmpd_reg/base/6_final.v $(REG)/sadmpd_reg.spice \
		--spef $(REG)/results/ihp-sg13g2/sadmpd_reg/base/6_final.spef

# doc/img picture of the routed register
reg-png: reg
	$(KLAYOUT) -zz -rd gds=$(REG)/results/ihp-sg13g2/sadmpd_reg/base/6_final.gds -rd png=doc/img/layout_sadmpd_reg.png -r flow/layout_png.py

test: setup layout
	$(PYTHON) -m pytest -q

signoff: setup build
	signoff run $(CONFIG) -j $(JOBS)

margins: setup
	$(PYTHON) sizing/margins.py

rules: layout
	$(PYTHON) layout/rules.py $(DRAWN:%=build/gds/%.gds)

ci-time:
	$(PYTHON) benches/ci_time.py $(CONFIGS:%=build/signoff/%/report.json)

netlists:
	$(PYTHON) cells/make_trim.py

powerup-seed2: layout
	$(PYTHON) records/powerup_seed2.py $(JOBS)

dac-steps: layout
	$(PYTHON) records/dac_steps.py $(JOBS)

# 500 drawn parts a process corner trimmed on the model, from the last make signoff run's folders
yield: layout model
	$(PYTHON) records/yield.py $(JOBS)

crossings: layout
	$(PYTHON) records/crossings.py $(JOBS)

# every row with the schematics of the drawn blocks, for the README's schematic column
schematic-rows:
	$(PYTHON) records/schematic.py $(JOBS)

# datasheet plots in doc/img from the last full sign-off run and the records
plots: layout-png
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py

# the noise and supply rejection plots from a run of those two benches alone
NOISE_RUN := build/signoff/sadmpd.noise

noise-plots: setup layout model
	signoff sim $(CONFIG) noise psrr -j $(JOBS) --out $(NOISE_RUN)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py --run $(NOISE_RUN) noise_density supply_rejection

cases:
	$(PYTHON) tests/cases/make_trim_tables.py
	$(PYTHON) tests/cases/make_rule_layouts.py
	$(PYTHON) tests/cases/make_step_tables.py

clean:
	rm -rf build spec
