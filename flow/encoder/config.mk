# Stock ORFS flow of the hit encoder on sky130hd
export DESIGN_NAME     = sigtag_encoder
export DESIGN_NICKNAME = sigtag_encoder
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ENCODER_ROOT)/rtl/sigtag_encoder.sv
export SDC_FILE           = $(ENCODER_ROOT)/flow/encoder/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
KIT_LIB         = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair margins
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The encoder sits inside the macro beside the match trees, so port buffers would only lengthen
# the key-to-register path that the search row bounds. buffer_ports also picks clkdlybuf4s15_1 here.
export DONT_BUFFER_PORTS = 1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

export NUM_CORES = 1

# The clock tree: the stock flow drove the twelve registers through three clkbuf_8, which cost
# about 0.24 pJ a lookup in the energy bench; the flow does the job with four clkbuf_2.
export CTS_BUF_LIST         = sky130_fd_sc_hd__clkbuf_2
export CTS_CLUSTER_SIZE     = 20
export CTS_CLUSTER_DIAMETER = 100
