# ORFS config: the lfsr16 kit baseline on sky130_fd_sc_hd (platform sky130hd).
# Run from an output folder: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>
LFSR16_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME     = lfsr16
export DESIGN_NICKNAME = lfsr16
export PLATFORM        = sky130hd

export VERILOG_FILES = $(LFSR16_DIR)/lfsr16.v
export SDC_FILE      = $(LFSR16_DIR)/constraint.sdc

# Fixed floorplan: the met4/met5 PDN straps (27 um pitch) need a core wider than one pitch.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.4
# No port buffers: keep the block to the LFSR itself (flops, feedback, clock tree).
export DONT_BUFFER_PORTS = 1
# A 30-cell block: plain (not timing/routability driven) global placement is enough and quick.
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
