export TRIM_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = geltrimlna_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(TRIM_ROOT)/rtl/geltrimlna_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIM_ROOT)/flow/constraint.sdc
export TRIM_SDC = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 20000

# The slow Liberty covers 1.62 V at 85 C. The kit's fastest is 1.95 V at -40 C,
# and the hold margin is left to cover the last 30 mV up to 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

export HOLD_SLACK_MARGIN = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_ROOT)/flow/post_cts.tcl

# The kit's ss model of pfet_01v8_hvt at 0.42/0.5 um, which only this delay cell
# uses, leaks about 0.5 uA a device when off, so hold repair is kept off it.
export DONT_USE_CELLS = sky130_fd_sc_hd__dlygate4sd3_1
