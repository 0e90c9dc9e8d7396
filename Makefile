# ============================================================================
# Makefile   Build and check the Rocmac column
# ============================================================================

PYTHON ?= python3
SIGNOFF_CONFIG := signoff/rocmac.toml
export TMPDIR := /tmp

.PHONY: all views convert crossings check test signoff deps clean

all: views convert

include rtl/rules.mk

# ----------------------------------------------------------------------------
# build
# ----------------------------------------------------------------------------

views: sar_ctrl_views benches/lib/rows.spice cells/rocmac_core.spice

benches/lib/rows.spice: scripts/type_rows.py
	$(PYTHON) scripts/type_rows.py

cells/rocmac_core.spice cells/rocmac_column.spice &: scripts/type_levels.py
	$(PYTHON) scripts/type_levels.py

# ----------------------------------------------------------------------------
# conversion of every MAC value at typical
# ----------------------------------------------------------------------------

convert: views
	signoff sim $(SIGNOFF_CONFIG) convert --corner tt > build/convert_tt.log 2>&1 || { tail -20 build/convert_tt.log; exit 1; }
	$(PYTHON) scripts/mac_table.py build/signoff/rocmac.sim.convert

# ----------------------------------------------------------------------------
# block benches at the crossings of the ranges, outside CI
# ----------------------------------------------------------------------------

crossings: views
	$(PYTHON) scripts/crossings.py run build/crossings
	$(PYTHON) scripts/crossings.py report build/crossings doc/crossings.rst

# ----------------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run $(SIGNOFF_CONFIG)

check: test signoff

clean:
	rm -rf build spec
