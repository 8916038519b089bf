# ==============================================================================
# Makefile  Views, tests and sign-off of noatun-lock
# ==============================================================================

PYTHON      ?= python3.11
VENV        := .venv
NOATUN      := $(VENV)/bin/noatun
PYTEST      := $(VENV)/bin/pytest
KIT         := $(PDK_ROOT)/ihp-sg13g2
KLAYOUT     := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz

DESIGN      := design/pfd.toml design/pump.toml design/bias.toml design/filter.toml \
               design/vco.toml
CELLS       := nand2 dff pfd charge_pump bias loop_filter
LAYOUTS     := $(CELLS:%=build/gds/%.gds)
LOOPS       := reference pll
SIZING      := $(LOOPS:%=build/sizing/%.json)
SOURCES     := $(VENV)/.installed $(wildcard noatun/*.py noatun/templates/*)

export PDK := ihp-sg13g2

.PHONY: all views reports signoff test update tables clean
.DELETE_ON_ERROR:

all: views signoff

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# ------------------------------------------------------------------------------
# Sizes, schematics and netlists
# ------------------------------------------------------------------------------

build/sizes.json: $(DESIGN) design/pll.toml design/passives.toml design/vco_table.toml $(SOURCES)
	$(NOATUN) views $(DESIGN) --build build

# ------------------------------------------------------------------------------
# Loop sizing and device tables
# ------------------------------------------------------------------------------

build/sizing/%.json: design/%.toml design/passives.toml $(SOURCES)
	$(NOATUN) size $< --build build

# The tables are committed, so that a clean build never runs them.
tables: build/sizes.json
	$(NOATUN) characterise passives --output design/passives.toml --build build
	$(NOATUN) characterise vco --design design/vco.toml --output design/vco_table.toml --build build

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

build/gds/%.gds: layout/%.py layout/common.py layout/rows.py build/sizes.json
	@mkdir -p build/gds
	$(KLAYOUT) -r $< -rd sizes=build/sizes.json -rd out=$@

build/gds/pfd.gds: layout/nand2.py layout/dff.py

# The check exits non-zero on a pair off centre or a dummy out of place
build/layout/%.centroid: build/gds/%.gds layout/centroid.py layout/%_pairs.toml
	@mkdir -p build/layout
	$(KLAYOUT) -r layout/centroid.py -rd gds=$< -rd cell=$* -rd pairs=layout/$*_pairs.toml -rd report=$@

views: build/sizes.json $(SIZING) $(LAYOUTS) build/layout/charge_pump.centroid \
       build/layout/bias.centroid

# ------------------------------------------------------------------------------
# Block checks
# ------------------------------------------------------------------------------

# Prediction, replica loop and offset runs of the pump. They stay out of
# views, so that a planted fault still builds.
build/sizing/charge_pump.json: build/sizes.json design/pump.toml benches/pump.sp benches/offset.sp
	$(NOATUN) pump design/pump.toml --build build

# Reference loop, start-up and current runs of the bias cell
build/sizing/bias.json: build/sizes.json design/bias.toml benches/bias.sp
	$(NOATUN) bias design/bias.toml --build build

# Values, pin gate and loop runs of the extracted loop filter
build/extracted/loop_filter.spice: build/gds/loop_filter.gds build/sizes.json
	signoff extract signoff/pll.toml loop_filter

build/sizing/loop_filter.json: build/extracted/loop_filter.spice build/sizing/charge_pump.json \
                               design/filter.toml benches/filter.sp
	$(NOATUN) filter design/filter.toml --build build

# Band, tuning, held lock voltage, mismatch and loop runs of the VCO
build/sizing/vco.json: build/sizes.json build/sizing/charge_pump.json \
                       build/extracted/loop_filter.spice design/vco.toml design/vco_table.toml \
                       benches/vco.sp benches/vco_held.sp
	$(NOATUN) vco design/vco.toml --build build

reports: build/sizing/charge_pump.json build/sizing/bias.json build/sizing/loop_filter.json \
         build/sizing/vco.json

# ------------------------------------------------------------------------------
# Committed generated views
# ------------------------------------------------------------------------------

update: build/sizes.json
	$(NOATUN) views $(DESIGN) --build build --commit

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

signoff: views
	signoff run signoff/pll.toml

test: views reports
	$(PYTEST) -q
	$(MAKE) signoff

clean:
	rm -rf build
