export DESIGN_NAME = gomra_seq
export DESIGN_NICKNAME = gomra_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/gomra_seq.sv
export SDC_FILE = $(SEQ_ROOT)/flow/gomra_seq.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.05
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The kit's own Liberty at both corners, in place of the platform's older copy
export KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
