CONFIG := signoff/bomgain.toml
BUILD := build
BENCH ?= startup
CORNER ?= typ
PDK_ROOT ?= /opt/pdk

.PHONY: all logic test typical sim signoff check clean
.PHONY: layout crossings logic-bench flow datasheet

all: logic

logic: $(BUILD)/offset_search.vvp

$(BUILD)/offset_search.vvp: logic/offset_search.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

# vga1 from the kit's generators, with the EXTBlock that Magic leaves out
layout: $(BUILD)/layout/vga1.gds

$(BUILD)/layout/vga1.gds: layout/vga1.tcl layout/extblock.py
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vga1.tcl > $(BUILD)/layout/magic.log
	klayout -zz -rd gds=$@ -r layout/extblock.py

# self-checking bench and reset test of offset_search in Icarus
logic-bench:
	logic/run_bench.sh

# offset_search through the stock OpenROAD flow, timed at slow and fast with a 5 % derate
FLOW_WORK := $(BUILD)/flow
FLOW_REPORTS := $(FLOW_WORK)/orfs/reports/ihp-sg13g2/offset_search/base
FLOW_LOGS := $(FLOW_WORK)/orfs/logs/ihp-sg13g2/offset_search/base

flow:
	mkdir -p $(FLOW_WORK)
	openroad -exit -no_splash flow/flow.tcl > $(FLOW_WORK)/openroad.log 2>&1 \
		|| { tail -n 20 $(FLOW_WORK)/openroad.log >&2; exit 1; }
	python3 flow/figures.py $(FLOW_WORK)/slack.txt $(FLOW_REPORTS)/5_route_drc.rpt \
		$(FLOW_LOGS)/5_2_route.json

# measurement scripts
test:
	python3 -m pytest -q tests

# typical-corner figures of the whole circuit, one bench after another
typical: logic layout
	for bench in ac im3 noise offset loop gm_bias clamp vcm startup; do \
		signoff sim $(CONFIG) $$bench --corner typ || exit 1; \
	done

sim: logic layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the corners, outside CI
crossings: logic layout
	benches/crossings/run.sh

# datasheet tables and curves from the last sign-off run, with the signoff sim
# folders in DATASHEET_SIM for bench data that the run lacks
DATASHEET_SIM ?=

datasheet:
	python3 doc/datasheet.py $(foreach folder,$(DATASHEET_SIM),--sim $(folder))

# every configuration in signoff/, the models one last
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: logic layout
	for config in $(filter-out $(CONFIG),$(CONFIGS)) $(CONFIG); do \
		signoff run $$config || exit 1; \
	done

check: logic test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
