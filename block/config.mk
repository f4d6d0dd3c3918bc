# burnish carry-select adder flow configuration

BURNISH_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BLOCK_DIR := $(BURNISH_ROOT)/block
BURNISH_CELLS := burnish__inv_2 burnish__buf_4 burnish__clkbuf_8 burnish__clkdiff_4 \
    burnish__inv_4 burnish__inv_8 burnish__buf_2 burnish__buf_8 burnish__clkbuf_4 burnish__clkbuf_16

export DESIGN_NAME = burnish_csa16
export DESIGN_NICKNAME = burnish_csa16
export PLATFORM = sky130hd

export VERILOG_FILES = $(BLOCK_DIR)/rtl/burnish_csa16.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# Add the library's built views
export ADDITIONAL_LEFS = $(foreach cell,$(BURNISH_CELLS),$(BURNISH_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(BURNISH_ROOT)/build/lib/burnish__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(foreach cell,$(BURNISH_CELLS),$(BURNISH_ROOT)/build/gds/$(cell).gds)

# Keep the kit's inverters and buffers out, so every one that the tools add is ours.
# The kit's delay cells dlygate4sd* and dlymetal6s* stay for hold repair.
KIT_INVERTERS_AND_BUFFERS = \
    sky130_fd_sc_hd__inv_* sky130_fd_sc_hd__buf_* sky130_fd_sc_hd__bufbuf_* \
    sky130_fd_sc_hd__bufinv_* sky130_fd_sc_hd__clkbuf_* sky130_fd_sc_hd__clkinv_* \
    sky130_fd_sc_hd__clkinvlp_* sky130_fd_sc_hd__clkdlybuf4s*
export DONT_USE_CELLS = $(KIT_INVERTERS_AND_BUFFERS)

# Point the platform's buffer settings at the library's smallest buffer, so that
# repair and port buffering size up from it.
# The platform sets these with plain assignments after this file, so override them.
override export MIN_BUF_CELL_AND_PORTS = burnish__buf_2 A X
override export ABC_DRIVER_CELL = burnish__buf_2
export BUFFER_PORTS_ARGS = -buffer_cell burnish__buf_2

# Build clock trees from the library's clock buffers
export CTS_BUF_LIST = burnish__clkbuf_4 burnish__clkbuf_8 burnish__clkbuf_16

# Leave room between the supply vias and the pins at the die edge
export CORE_UTILIZATION = 40
export CORE_MARGIN = 4

# Keep instantiated cells and connect their supplies
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/hooks/keep_instantiated.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/hooks/connect_kept.tcl

export OR_SEED = 1
export TNS_END_PERCENT = 100
