# ============================================================================
# Makefile   Build and check the Rocmac column
# ============================================================================

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF_CONFIG := signoff/rocmac.toml
ARRAY_CONFIG   := signoff/rocmac_array.toml
BLOCK_CONFIGS  := signoff/rocmac_core.toml signoff/rocmac_mirror.toml signoff/rocmac_dac.toml signoff/rocmac_compare.toml
export TMPDIR := /tmp

.PHONY: all views layout picture convert model sar seq flow seq_flow crossings mismatch datasheet check test signoff deps clean

all: views convert

include rtl/rules.mk
include rtl/seq_rules.mk

# ----------------------------------------------------------------------------
# build
# ----------------------------------------------------------------------------

views: sar_ctrl_views seq_ctrl_views benches/lib/rows.spice benches/lib/sweep_rows.spice cells/rocmac_core.spice

benches/lib/rows.spice: scripts/type_rows.py
	$(PYTHON) scripts/type_rows.py

benches/lib/sweep_rows.spice benches/lib/sweep_word.spice &: scripts/type_sweeps.py
	$(PYTHON) scripts/type_sweeps.py

cells/rocmac_core.spice cells/rocmac_column.spice benches/lib/rocmac_column_supplies.spice &: scripts/type_levels.py
	$(PYTHON) scripts/type_levels.py

# Every script in layout/ but the shared ones draws one block into
# build/layout/BLOCK.gds. The GDS are redrawn on every call, in seconds.
DRAWN := $(sort $(basename $(notdir $(filter-out layout/canvas.py layout/picture.py,$(wildcard layout/*.py)))))

layout:
	@for block in $(DRAWN); do $(KLAYOUT_PYTHON) layout/$$block.py || exit 1; done

picture: layout
	@for block in $(DRAWN); do $(KLAYOUT_PYTHON) layout/picture.py $$block || exit 1; done

# ----------------------------------------------------------------------------
# conversion of every MAC value at typical
# ----------------------------------------------------------------------------

convert: views
	signoff sim $(SIGNOFF_CONFIG) convert --corner tt > build/convert_tt.log 2>&1 || { tail -20 build/convert_tt.log; exit 1; }
	$(PYTHON) scripts/mac_table.py build/signoff/rocmac.sim.convert

# ----------------------------------------------------------------------------
# block runs and the real-number model at typical
# ----------------------------------------------------------------------------

model: views layout
	signoff sim $(SIGNOFF_CONFIG) model --corner tt

# ----------------------------------------------------------------------------
# block benches at the crossings of the ranges, outside CI
# ----------------------------------------------------------------------------

crossings: views layout
	$(PYTHON) scripts/crossings.py run build/crossings
	$(PYTHON) scripts/crossings.py report build/crossings doc/crossings.rst

# ----------------------------------------------------------------------------
# mismatch on another draw of 16 samples, outside CI:
#   make mismatch SEED=7
# ----------------------------------------------------------------------------

SEED ?= 7

# make expands the whole recipe before its first line runs, so the commit is
# the one that the benches simulate. A run with a missed row goes on, because
# the record lists every verdict, misses included.
mismatch: views layout
	signoff sim $(SIGNOFF_CONFIG) inl testpin --corner tt,ss,ff --samples 16 --seed $(SEED) --out build/mismatch/corners > build/mismatch_corners.log || echo "inl and testpin: a row is missed or a run failed"
	signoff sim $(SIGNOFF_CONFIG) first --corner tt --samples 16 --seed $(SEED) --out build/mismatch/first > build/mismatch_first.log || echo "first: a row is missed or a run failed"
	signoff sim $(SIGNOFF_CONFIG) convert --corner tt --samples 16 --seed $(SEED) --at mac=15,16 --out build/mismatch/convert > build/mismatch_convert.log || echo "convert: a row is missed or a run failed"
	$(PYTHON) scripts/mismatch_record.py build/mismatch --seed $(SEED) --commit $(shell git describe --always --dirty) > build/mismatch.rst
	mv build/mismatch.rst doc/mismatch.rst

# ----------------------------------------------------------------------------
# Icarus benches of the SAR controller
# ----------------------------------------------------------------------------

sar:
	benches/sar/run.sh

# ----------------------------------------------------------------------------
# Icarus benches of the array sequencer
# ----------------------------------------------------------------------------

seq:
	benches/seq/run.sh

# ----------------------------------------------------------------------------
# SAR controller and sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------

flow:
	flow/run.sh

seq_flow:
	flow/run.sh seq_ctrl

# ----------------------------------------------------------------------------
# datasheet from a whole sign-off run, named on the command line:
#   make datasheet RUN_NAME="signoff run of commit abc1234"
# ----------------------------------------------------------------------------

RUN      ?= build/signoff/rocmac
RUN_NAME ?=

datasheet: deps layout
	PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTHON) scripts/datasheet.py $(RUN) --name "$(RUN_NAME)"

# ----------------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

# The drawn blocks alone first, then the column with every drawn block
# extracted, then the array
signoff: views layout
	@for config in $(BLOCK_CONFIGS); do signoff run $$config || exit 1; done
	signoff run $(SIGNOFF_CONFIG)
	signoff run $(ARRAY_CONFIG)

check: test layout signoff

clean:
	rm -rf build spec
