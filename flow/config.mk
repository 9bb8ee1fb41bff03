export FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM = asap7
export DESIGN_NAME = tolzq_digital
export DESIGN_NICKNAME = tolzq
export ASAP7_USE_VT = LVT

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_PROJECT)/rtl/*.sv)) $(FLOW_PROJECT)/flow/tolzq_digital.sv
export SDC_FILE = $(FLOW_PROJECT)/flow/tolzq.sdc

# CORNERS
# The platform's default corner is the fast one, so synthesis is told to map at the slow one.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
