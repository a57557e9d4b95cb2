export DESIGN_NAME = register_rank
export PLATFORM = sky130hd

# Paths are relative to the project's root, where block.mk starts the flow, so that a copy of the project runs as it is.
export SYNTH_NETLIST_FILES = block/register_rank.v
export SDC_FILE = block/register_rank.sdc
export ADDITIONAL_LEFS = $(wildcard lef/*.lef)
export ADDITIONAL_LIBS = lib/sarail__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(wildcard build/gds/*.gds)

# FLOORPLAN
# We set the core rather than a utilisation, because the platform's met4 straps need a core over 29 um wide.
export DIE_AREA = 0 0 46 46
export CORE_AREA = 3 3 43 43

# PLACEMENT
# ORFS would buffer every port, so this keeps the netlist as the generator wrote it.
export DONT_BUFFER_PORTS = 1
