# ------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the sequencer
# ------------------------------------------------------------------

CONFIG_DIR  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(CONFIG_DIR)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = GUARD 2000 SETTLE 300
export SDC_FILE           = $(CONFIG_DIR)/constraint.sdc
export SEQUENCER_SDC      = $(CONFIG_DIR)/constraint.sdc

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30

# Timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CONFIG_DIR)/post_cts.tcl

# Clock tree
# The tree is built of small buffers. It drives 31 registers, and with the
# stock clkbuf_16 it took a third of the logic's power at 10 MHz.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
