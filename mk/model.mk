# -----------------------------------------------------------------------------
# model.mk  Real-number model, its bench and the tt parameter file
# -----------------------------------------------------------------------------

MODEL_SOURCES := model/ocavo_drive_model.sv model/model_tb.sv
MODEL_DIR     := build/model
MODEL_BINARY  := $(MODEL_DIR)/model_tb
MODEL_CORNER  ?= $(TYPICAL)
MODEL_RUN     := build/model_run

.PHONY: model model-figures model-die-figures

# -----------------------------------------------------------------------------
# Model binary
# -----------------------------------------------------------------------------

# The sign-off runs the bench at four corners at once, so the binary is built
# by make all beforehand and the corners only read it.
all: $(MODEL_BINARY)

$(MODEL_BINARY): $(LOGIC_RTL) $(MODEL_SOURCES)
	mkdir -p $(MODEL_DIR)
	TMPDIR=/tmp verilator --binary --timing -j 2 --timescale 1ns/1ps --top-module model_tb \
	  -Mdir $(MODEL_DIR)/obj -o ../model_tb $(LOGIC_RTL) $(MODEL_SOURCES) \
	  > $(MODEL_DIR)/verilator.log 2>&1 || { tail -30 $(MODEL_DIR)/verilator.log; false; }

# -----------------------------------------------------------------------------
# Bench and parameter file
# -----------------------------------------------------------------------------

# signoff's command benches, one corner or one mismatch sample a call
model-figures: $(MODEL_BINARY)
	@$(PYTHON) -m ocavo.model_bench --binary $(MODEL_BINARY)

model-die-figures: $(MODEL_BINARY)
	@$(PYTHON) -m ocavo.model_bench --binary $(MODEL_BINARY) --die

# The tt run's parameters are committed for the controller's bench.
model: all
	signoff sim $(MAIN) model --corner $(MODEL_CORNER) --out $(MODEL_RUN)
	@if [ "$(MODEL_CORNER)" = "$(TYPICAL)" ]; then \
	  cp $(MODEL_RUN)/spec/model/$(MODEL_CORNER)/model.params model/tt.params; \
	  echo "wrote model/tt.params"; \
	fi
