# ------------------------------------------------------------------------------
# Makefile  Tests, benches and sign-off of semsol-boost
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/semsol_boost.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: all test harvest bench signoff check cycle cost clean

all: test

# own measurement code
test:
	$(PYTHON) -m unittest discover -s tests -v

# one bench at one corner while designing
harvest: extracted
	signoff sim $(CONFIG) harvest --corner $(CORNER) --samples 0

bench: extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# every check of every configuration
signoff: extracted
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# whole rail cycle at one corner, recorded in the datasheet
cycle: extracted
	signoff sim benches/cycle.toml cycle --corner $(CORNER) --samples 0

# time points, iterations and transistors a packet, rail window at tt
cost: extracted
	signoff sim benches/cost.toml cost --corner tt --samples 0

clean:
	rm -rf build

# block benches once at the crossed corners, recorded outside sign-off
CROSSED := ss_cold_high_battery,ff_hot_low_rail,tt_hot,ss_passives_low,ff_passives_high
BLOCKS  := bias_mirror level_shifter on_time pv_comparator rail_comparator \
           power_stage zcs_comparator zcs_sample zcs_core_supply

.PHONY: crossed
crossed: extracted
	signoff sim benches/crossed.toml $(BLOCKS) --corner $(CROSSED) --samples 0 -j 2 --out build/signoff/crossed

# drawn zero-current core, GDS into build/gds, and its extraction with
# each transistor's fingers merged into build/merged (make extracted)
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
DRAWN := trim_dac zero_current_comparator rail_switch sample_latch

.PHONY: layout extracted
layout:
	$(KLAYOUT_PYTHON) layout/zcs_core.py build/gds

extracted: layout
	rm -rf build/extracted build/merged
	signoff extract layout/extract.toml $(DRAWN)
	for cell in $(DRAWN); do \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done
