# -----------------------------------------------------------------------------
# flow.mk  Controller through the stock OpenROAD flow
# -----------------------------------------------------------------------------

FLOW_DIR     := build/flow
FLOW_RESULTS := $(FLOW_DIR)/results/sky130hd/ocavo_controller/base
FLOW_REPORTS := $(FLOW_DIR)/reports/sky130hd/ocavo_controller/base
FLOW_LOGS    := $(FLOW_DIR)/logs/sky130hd/ocavo_controller/base
FLOW_SOURCES := $(LOGIC_RTL) flow/config.mk flow/controller.sdc flow/post_cts.tcl flow/slack.tcl flow/run.sh

FLOW_FIGURES := $(PYTHON) -m ocavo.flow_figures \
                  --slack $(FLOW_DIR)/sta/slow.log $(FLOW_DIR)/sta/fast.log \
                  --drc $(FLOW_REPORTS)/5_route_drc.rpt \
                  --route-log $(FLOW_LOGS)/5_2_route.log

.PHONY: flow flow-figures flow-picture

# -----------------------------------------------------------------------------
# Flow run
# -----------------------------------------------------------------------------

$(FLOW_DIR)/done: $(FLOW_SOURCES)
	rm -f $@
	mkdir -p $(FLOW_DIR)
	/usr/bin/time -f "flow CPU time %U s user, %S s system, %e s elapsed" -o $(FLOW_DIR)/time.txt \
	  flow/run.sh $(FLOW_DIR)
	touch $@

flow: $(FLOW_DIR)/done
	@cat $(FLOW_DIR)/time.txt
	@$(FLOW_FIGURES)

# the figures alone, for the sign-off's command bench
flow-figures: $(FLOW_DIR)/done
	@$(FLOW_FIGURES)

# -----------------------------------------------------------------------------
# Picture for the notes
# -----------------------------------------------------------------------------

flow-picture: $(FLOW_DIR)/done
	klayout -zz -r flow/picture.py -rd gds=$(FLOW_RESULTS)/6_final.gds \
	  -rd lyp=$(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp -rd png=doc/controller_layout.png
