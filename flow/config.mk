# Logic flow configuration

# FLOW_SOURCES is the run's copy of the project, FLOW_TOP its top module
export PLATFORM    = asap7
export DESIGN_NAME = $(FLOW_TOP)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(filter-out %_cosim.sv,$(wildcard $(FLOW_SOURCES)/rtl/*.sv))
export SDC_FILE           = $(FLOW_SOURCES)/flow/constraint.sdc

# Map and repair with the low-threshold cells, synthesising at the slow corner
export ASAP7_USE_VT = LVT
export CORNER       = WC

# The ABC target is the reference period, which the flow cannot read from the SDC
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Repair setup at the slow corner and hold at the fast one in the same session
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Repair hold with 20 ps to spare, because sign-off times each corner alone
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
