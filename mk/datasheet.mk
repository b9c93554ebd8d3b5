# -----------------------------------------------------------------------------
# datasheet.mk  Datasheet and curves from the last whole sign-off
# -----------------------------------------------------------------------------

# RUN_ROOT is the tree whose `signoff run` left spec/ and build/signoff/
RUN_ROOT      ?= .
NOISE_RUN     := build/noise/spec/noise/$(TYPICAL)

.PHONY: datasheet

# The noise estimate is a design run outside CI, so only its typical corner
# is run here, and only when no earlier run is found.
$(NOISE_RUN)/run.log:
	$(MAKE) all
	signoff sim $(MAIN) noise --corner $(TYPICAL) --out build/noise

datasheet: setup $(NOISE_RUN)/run.log
	$(PYTHON) tools/datasheet.py --root $(RUN_ROOT) --noise $(NOISE_RUN)
