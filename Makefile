# ------------------------------------------------------------------------------
# Makefile    build, test and sign off diorite-cells
# ------------------------------------------------------------------------------

SHELL        := /bin/bash
PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
VENV         ?= .venv
PYTHON       := $(VENV)/bin/python
PACKAGES     := numpy scipy sympy scikit-rf matplotlib pytest klayout
VLNGGEN      ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen
DRAW_COUNT   ?= 24
DRAW_SEED    ?= 1
STUDY_SAMPLES ?= 200
CONFIGS      := primitives pa_driver
CELLS        ?=

# signoff starts post scripts with the python3 found on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT KLAYOUT_PATH

SOURCES := $(shell find diorite -name '*.py') $(wildcard signoff/*.toml) design/pa_driver.toml

# Each stage prints its time, for the CI report.
define timed
	@start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all venv build layout-check test unit signoff datasheet sizing crossings iq-study characterise stability bias-terms bias-loop efficiency size-draw clean $(CONFIGS)

all: signoff

# ------------------------------------------------------------------------------
# Venv
# ------------------------------------------------------------------------------
# The stamp is written only once pip has finished, so an interrupted install
# is redone by the next make.

venv: $(VENV)/installed

$(VENV)/installed:
	@command -v python3.11 >/dev/null || { echo "make: python3.11 is not on PATH" >&2; exit 1; }
	$(call timed,setup,python3.11 -m venv $(VENV) && $(VENV)/bin/pip install --quiet --disable-pip-version-check $(PACKAGES))
	@touch $@

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: build/design/pa_driver.spice build/stamp build/rtl/mode_ctl.so

build/design/pa_driver.spice: design/pa_driver.toml diorite/design.py | $(VENV)/installed
	$(PYTHON) -m diorite.design $< $@

# The kit's PCell library writes preprocessed modules into the temporary
# folder and deletes them, so two klayout processes sharing /tmp (two fault
# builds at once) can break each other's load. KLayout still exits 0 then,
# without running the script, so each run gets its own TMPDIR and the build
# only counts once build.py has written its list of cells.
build/stamp: $(SOURCES) | $(VENV)/installed
	@mkdir -p build && rm -f build/built.list
	$(call timed,build,TMPDIR=$$(mktemp -d build/klayout.XXXXXX) klayout -zz -r diorite/build.py -rd root=. -rd cells="$(CELLS)" && test -s build/built.list)
	@touch $@

# The mode controller runs inside ngspice through d_cosim, as a Verilator
# library that ngspice's vlnggen script builds in the folder it is run from.
build/rtl/mode_ctl.so: rtl/mode_ctl.v
	@test -f "$(VLNGGEN)" || { echo "make: vlnggen is not at $(VLNGGEN)" >&2; exit 1; }
	@mkdir -p build/rtl
	$(call timed,controller,cd build/rtl && ngspice -b "$(VLNGGEN)" ../../rtl/mode_ctl.v > vlnggen.log 2>&1 && test -s mode_ctl.so)

# ------------------------------------------------------------------------------
# Layout rule check
# ------------------------------------------------------------------------------
# Every cell that a configuration lists, whatever the last build made, so a
# GDS that is missing fails the check.

layout-check: build
	$(call timed,layout-check,$(PYTHON) -m diorite.rules $$($(PYTHON) -c 'from diorite.library import listed_cells; print(*(f"build/gds/{name}.gds" for name in listed_cells(".")))'))

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
# Both files are committed, and the unit tests hold them equal to a fresh run,
# so neither is remade by the build.

sizing: venv
	$(PYTHON) -m diorite.characterise design/device.toml
	$(PYTHON) -m diorite.sizing design/pa_driver.toml

# ------------------------------------------------------------------------------
# Long benches for the datasheet, outside CI
# ------------------------------------------------------------------------------

# Corner crossings: tt and the four crossings of the specification's ranges,
# with the locked rows (doc/crossings.rst).
crossings: build
	$(PYTHON) -m diorite.study.crossings build/crossings
	@mkdir -p build/logs
	@status=0; for name in $(CONFIGS); do \
	  signoff run build/crossings/$$name-crossings.toml 2>&1 | tee build/logs/crossings-$$name.txt; \
	  test $${PIPESTATUS[0]} -eq 0 || status=1; \
	  $(PYTHON) -m diorite.study.crossings report build/crossings/$$name-crossings.toml \
	    build/signoff/$$name-crossings/spec/values.csv || status=1; \
	done; exit $$status

# Quiescent current over 200 mismatch samples (doc/bias.rst, section 4)
iq-study: build
	$(PYTHON) -m diorite.study.crossings build/crossings iq $(STUDY_SAMPLES)
	@mkdir -p build/logs
	signoff run build/crossings/pa_driver-iq-study.toml 2>&1 | tee build/logs/iq-study.txt; \
	status=$${PIPESTATUS[0]}; \
	$(PYTHON) -m diorite.study.iq_mismatch build/signoff/pa_driver-iq-study/spec/values.csv $(STUDY_SAMPLES) \
	  || status=1; exit $$status

characterise: build
	signoff sim signoff/pa_driver.toml large --at long_form=1
	signoff sim signoff/pa_driver.toml sparam

stability: build
	$(PYTHON) -m diorite.study.stability

# Main-pair current error of the schematic, term by term, at tt, ss, ff and
# the crossings. BIAS_SCHEMATICS may name a folder holding another pa_bias.
bias-terms: build
	$(PYTHON) -m diorite.study.bias_terms $(BIAS_SCHEMATICS)

# Return ratio of the bias loop through a Tian probe at the replica drain, with
# its margins, at the same corners. BIAS_SCHEMATICS as for bias-terms.
bias-loop: build
	$(PYTHON) -m diorite.study.bias_loop $(BIAS_SCHEMATICS)

# The figure is committed with doc/efficiency.rst and remade only here.
efficiency: venv
	$(PYTHON) -m diorite.study.efficiency table
	$(PYTHON) -m diorite.study.efficiency plot doc/efficiency.svg

# Random sizes of every generator through the kit's DRC and LVS. Guard rings
# fail signoff's LVS for want of a device, as in the library's own run.
size-draw: venv
	@mkdir -p build && rm -f build/built.list
	$(PYTHON) -m diorite.study.size_draw build/size_draw.toml $(DRAW_COUNT) $(DRAW_SEED) > build/size_draw.list
	TMPDIR=$$(mktemp -d build/klayout.XXXXXX) klayout -zz -r diorite/build.py -rd root=. \
	  -rd cells="$$(tr '\n' ' ' < build/size_draw.list)" && test -s build/built.list
	-signoff run build/size_draw.toml

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: build
	$(call timed,unit,$(PYTHON) -m pytest -q tests)

# The datasheet runs even when the sign-off fails, and either failing fails
# the target.
test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory datasheet || status=1; exit $$status

# Both configurations run even when the first fails, and the last line of
# each is kept for the CI summary. The layout rule check comes first and stops
# the sign-off when it fails.
signoff: layout-check
	@status=0; for name in $(CONFIGS); do \
	  $(MAKE) --no-print-directory $$name || status=1; \
	done; exit $$status

$(CONFIGS): build
	@mkdir -p build/logs
	$(call timed,$@,(signoff run signoff/$@.toml 2>&1 | tee build/logs/signoff-$@.txt; exit $${PIPESTATUS[0]}))

# Pre-layout figures of every bench, one bench after another, beside the
# extracted ones of the last sign-off.
datasheet: build
	@mkdir -p build/logs
	$(call timed,datasheet,(python3 -m diorite.datasheet signoff/pa_driver.toml 2>&1 | tee build/logs/datasheet.txt; exit $${PIPESTATUS[0]}))

clean:
	rm -rf build
