# -----------------------------------------------------------------------------
# Makefile  Build, simulate and sign off ocavo-drive
# -----------------------------------------------------------------------------

SHELL    := /bin/bash
CONFIGS  := $(wildcard signoff/*.toml)
MAIN     := signoff/ocavo_drive.toml
TYPICAL  := tt_27C_1v80
DIE      ?= mc7
PYTHON   ?= python3

export TMPDIR := /tmp
export PIP_ROOT_USER_ACTION := ignore

.PHONY: all setup sim check test signoff trim mismatch trimabort noise gmid layout logic-figures clean

all: setup ctl build/extracted/amplifier_merged.spice

include mk/logic.mk
include mk/crossed.mk
include mk/model.mk
include mk/flow.mk
include mk/datasheet.mk

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------

setup: build/.setup

build/.setup: requirements.txt tools/check_tools.sh
	@tools/check_tools.sh
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# -----------------------------------------------------------------------------
# Main job: the whole macro with its controller at the typical corner
# -----------------------------------------------------------------------------

sim: all
	signoff sim $(MAIN) function --corner $(TYPICAL)

# -----------------------------------------------------------------------------
# Tests, then the whole sign-off of every configuration
# -----------------------------------------------------------------------------

check: test signoff

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic-bench logic-reset cosim-smoke

signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# -----------------------------------------------------------------------------
# Design runs
# -----------------------------------------------------------------------------

trim: all
	$(PYTHON) tools/die.py trim --die $(DIE)

# 100 static mismatch samples, recorded in doc/mismatch.rst
mismatch: all
	$(PYTHON) tools/mismatch.py --samples 100

# en dropped in the third trim step, at the typical corner
trimabort: all
	signoff sim $(MAIN) trimabort --corner $(TYPICAL) --out build/trimabort

# closed-loop noise estimate at every corner
noise: all
	signoff sim $(MAIN) noise --out build/noise

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

# the drawn amplifier and its extraction
build/layout/amplifier.gds: layout/amplifier.py build/.setup
	$(PYTHON) layout/amplifier.py --out $@

# Magic extracts each finger as a device of its own, which nearly doubles the
# amplifier's cost in every transient. The macro's benches simulate the same
# netlist with the fingers merged back (tools/merge_fingers.py).
build/extracted/amplifier_merged.spice: build/layout/amplifier.gds cells/amplifier.spice tools/merge_fingers.py
	signoff extract signoff/amplifier.toml amplifier
	$(PYTHON) tools/merge_fingers.py build/extracted/amplifier.spice $@

# redraws and extracts even when nothing changed
layout: setup
	rm -f build/layout/amplifier.gds
	$(MAKE) build/extracted/amplifier_merged.spice

# the logic bench's figures for signoff's command bench
logic-figures: ctl
	@$(MAKE) -s logic-bench > build/logic-bench.log 2>&1; \
	  grep -E '^failures = ' build/logic-bench.log || { cat build/logic-bench.log; echo "the logic bench gave no count"; false; }
	@$(MAKE) -s logic-reset > build/logic-reset.log 2>&1; \
	  grep -E '^unknown_outputs = ' build/logic-reset.log || { cat build/logic-reset.log; echo "the reset test gave no count"; false; }

clean:
	rm -rf build spec
