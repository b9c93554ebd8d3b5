# -----------------------------------------------------------------------------
# datasheet.mk  Datasheet and curves from the last whole sign-off
# -----------------------------------------------------------------------------

# RUN_ROOT is the tree whose `signoff run` left spec/ and build/signoff/
RUN_ROOT      ?= .

.PHONY: datasheet

datasheet: setup
	$(PYTHON) tools/datasheet.py --root $(RUN_ROOT)
