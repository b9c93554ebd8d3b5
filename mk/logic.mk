# -----------------------------------------------------------------------------
# logic.mk  Controller library, benches and cosim smoke test
# -----------------------------------------------------------------------------

LOGIC_RTL     := rtl/prbs.sv rtl/sequencer.sv rtl/trim_search.sv rtl/controller.sv
LOGIC_WRAPPER := rtl/ocavo_ctl.v
LOGIC_BENCH   := model/ocavo_drive_model.sv tests/logic/controller_tb.sv
LOGIC_PARAMS  := model/tt.params
LOGIC_RESET   := tests/logic/reset_tb.sv
LOGIC_STEP    := tests/logic/trim_search_reference.sv tests/logic/lockstep_tb.sv
LOGIC_DIR     := build/logic
CTL_DIR       := build/ctl
CTL_SO        := $(CTL_DIR)/ocavo_ctl.so

.PHONY: ctl logic-lint logic-bench logic-reset logic-lockstep cosim-smoke

# -----------------------------------------------------------------------------
# d_cosim library
# -----------------------------------------------------------------------------

ctl: $(CTL_SO)

# vlnggen works in the current directory and names the library after its
# first .v argument, so the wrapper goes first and the build runs in CTL_DIR.
$(CTL_SO): $(LOGIC_WRAPPER) $(LOGIC_RTL)
	rm -rf $(CTL_DIR)
	mkdir -p $(CTL_DIR)
	cd $(CTL_DIR) && TMPDIR=/tmp ngspice vlnggen $(abspath $(LOGIC_WRAPPER) $(LOGIC_RTL)) > vlnggen.log 2>&1
	@test -f $@ || { tail -20 $(CTL_DIR)/vlnggen.log; echo "vlnggen made no $@"; false; }

cosim-smoke: $(CTL_SO)
	ngspice -b tests/logic/cosim_smoke.sp > $(CTL_DIR)/cosim_smoke.log 2>&1
	@grep -E '^(FAIL|wake_ns|period_ns|track_ns|reset_ns|trim_loaded|failures) ' $(CTL_DIR)/cosim_smoke.log
	@grep -q '^failures = 0$$' $(CTL_DIR)/cosim_smoke.log

# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

logic-lint:
	TMPDIR=/tmp verilator --lint-only -Wall --top-module controller $(LOGIC_RTL)

$(LOGIC_DIR)/controller_tb: $(LOGIC_RTL) $(LOGIC_BENCH)
	mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp verilator --binary --timing -j 2 --timescale 1ns/1ps --top-module controller_tb \
	  -Mdir $(LOGIC_DIR)/obj -o ../controller_tb $(LOGIC_RTL) $(LOGIC_BENCH) \
	  > $(LOGIC_DIR)/verilator.log 2>&1 || { tail -30 $(LOGIC_DIR)/verilator.log; false; }

logic-bench: logic-lint $(LOGIC_DIR)/controller_tb $(LOGIC_PARAMS)
	$(LOGIC_DIR)/controller_tb +params=$(LOGIC_PARAMS) | tee $(LOGIC_DIR)/bench.log
	@grep -q '^BENCH PASS$$' $(LOGIC_DIR)/bench.log

logic-reset:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/reset_tb.vvp $(LOGIC_RTL) $(LOGIC_RESET)
	vvp -n $(LOGIC_DIR)/reset_tb.vvp | tee $(LOGIC_DIR)/reset.log
	@grep -q '^unknown_outputs = 0$$' $(LOGIC_DIR)/reset.log

# -----------------------------------------------------------------------------
# Lockstep against the previous trim search
# -----------------------------------------------------------------------------

# The reference controller is rtl/controller.sv renamed, around the previous
# trim search, so only trim_search differs between the two.
$(LOGIC_DIR)/controller_reference.sv: rtl/controller.sv
	mkdir -p $(LOGIC_DIR)
	sed -e 's/^module controller (/module controller_reference (/' \
	    -e 's/^  trim_search u_trim_search (/  trim_search_reference u_trim_search (/' $< > $@
	@test $$(grep -c -e '^module controller_reference ($$' -e '^  trim_search_reference u_trim_search ($$' $@) -eq 2 \
	  || { rm -f $@; echo "the reference controller was not renamed"; false; }

$(LOGIC_DIR)/lockstep_tb: $(LOGIC_RTL) $(LOGIC_STEP) $(LOGIC_DIR)/controller_reference.sv
	TMPDIR=/tmp verilator --binary --timing -j 2 --timescale 1ns/1ps --top-module lockstep_tb \
	  -Mdir $(LOGIC_DIR)/lockstep_obj -o ../lockstep_tb $(LOGIC_RTL) $(LOGIC_STEP) \
	  $(LOGIC_DIR)/controller_reference.sv > $(LOGIC_DIR)/lockstep_verilator.log 2>&1 \
	  || { tail -30 $(LOGIC_DIR)/lockstep_verilator.log; false; }

logic-lockstep: $(LOGIC_DIR)/lockstep_tb
	set -o pipefail; $(LOGIC_DIR)/lockstep_tb | tee $(LOGIC_DIR)/lockstep.log
	@grep -q '^LOCKSTEP PASS$$' $(LOGIC_DIR)/lockstep.log

test: logic-lockstep
