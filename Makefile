CONFIG := signoff/bomgain.toml
BUILD := build
BENCH ?= startup
CORNER ?= typ

.PHONY: all logic test typical sim signoff check clean

all: logic

logic: $(BUILD)/offset_search.vvp

$(BUILD)/offset_search.vvp: logic/offset_search.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

# measurement scripts
test:
	python3 -m pytest -q tests

# typical-corner figures of the whole circuit, one bench after another
typical: logic
	for bench in ac im3 noise offset loop gm_bias startup; do \
		signoff sim $(CONFIG) $$bench --corner typ || exit 1; \
	done

sim: logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every configuration in signoff/, the models one last
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: logic
	for config in $(filter-out $(CONFIG),$(CONFIGS)) $(CONFIG); do \
		signoff run $$config || exit 1; \
	done

check: logic test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
