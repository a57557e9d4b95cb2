FLOW_HOME ?= /opt/orfs/flow
BUILD ?= build
BLOCK_WORK = $(BUILD)/block/work
BLOCK_RESULTS = $(BLOCK_WORK)/results/sky130hd/register_rank/base
BLOCK_FINAL = 6_final.odb 6_final.gds 6_final.v
BLOCK_CELLS = $(sort $(shell sed -n 's/^ *\(sarail__[a-z0-9_]*\) .*/\1/p' block/register_rank.v))

.PHONY: block

# ROUTED BLOCK
# With SYNTH_NETLIST_FILES, ORFS reruns every stage on each call, so the work folder starts empty.
block: block/config.mk block/register_rank.sdc block/register_rank.v lib/sarail__tt_025C_1v80.lib $(BLOCK_CELLS:%=lef/%.lef) $(BLOCK_CELLS:%=$(BUILD)/gds/%.gds)
	rm -rf $(BLOCK_WORK) $(addprefix $(BUILD)/block/,$(BLOCK_FINAL))
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=block/config.mk WORK_HOME=$(BLOCK_WORK) NUM_CORES=1 finish
	for name in $(BLOCK_FINAL); do cp $(BLOCK_RESULTS)/$$name $(BUILD)/block/.$$name.partial && mv $(BUILD)/block/.$$name.partial $(BUILD)/block/$$name || exit 1; done
