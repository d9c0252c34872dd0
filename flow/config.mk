# Trim logic on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# Check the run folder and the kit
ifeq ($(origin WORK_HOME),undefined)
  $(error flow: name the run folder with WORK_HOME=DIR, outside $(FLOW_HOME))
endif
ifneq ($(filter $(abspath $(FLOW_HOME))/%,$(abspath $(WORK_HOME))/),)
  $(error flow: WORK_HOME=$(WORK_HOME) lies under FLOW_HOME; name a run folder of the project)
endif
ifeq ($(strip $(PDK_ROOT)),)
  $(error flow: PDK_ROOT is not set; it must hold sky130A)
endif

export DESIGN_NAME = trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Keep abc's scratch files in /tmp, because abc hangs on a long TMPDIR when TERM is unset (as in CI)
export TMPDIR = /tmp

# Slow and fast corners
# The slow view (1.60 V, -40 C) lies below the macro's 1.7 V and is slower here than the one at
# 100 C. The fast view (1.95 V, -40 C) lies above its 1.9 V and is faster than the one at 100 C.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Write the figures for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_figures.tcl

# Run on two threads, to leave cores to the benches that run beside this one
export NUM_CORES ?= 2
