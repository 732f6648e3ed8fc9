# =============================================================================
# config.mk    stock flow settings of the trim register
# =============================================================================

LOGIC_HOME := $(abspath $(dir $(DESIGN_CONFIG)))
CELL_LIBS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design -----------------------------------------------------------------
export DESIGN_NAME        = spuribias_trim
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(LOGIC_HOME)/spuribias_trim.sv
export SDC_FILE           = $(LOGIC_HOME)/spuribias_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow takes ABC's period from the text after -period in the SDC, which
# here is a variable, so the period is given directly, in ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# ---- corners ----------------------------------------------------------------
# These are signoff's default sky130hd views. The slow one, at 1.60 V and
# 100 C, lies beyond the chip's 1.62 V and 70 C. The fast one, at 1.95 V and
# -40 C, stops 30 mV short of the chip's 1.98 V.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- floorplan --------------------------------------------------------------
# A utilisation target gives a die narrower than the met4 and met5 straps'
# 27 um pitch, so the areas are set directly.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55

# ---- repair after the clock tree --------------------------------------------
# The port budgets count from the built tree, so post_cts.tcl reads the SDC
# again before repair. The flow has unset SDC_FILE by then, so the path goes
# under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOGIC_HOME)/post_cts.tcl
export LOGIC_SDC              = $(SDC_FILE)
