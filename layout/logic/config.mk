# slot_tune_cal through the stock ORFS flow on sky130hd (benches/logic_flow.py runs it from a copy under build/).
export DESIGN_NAME     = slot_tune_cal
export DESIGN_NICKNAME = slot_tune_cal
export PLATFORM        = sky130hd
# OpenROAD's threads (the flow would take every core)
export NUM_CORES       = 2

LOGIC_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
export VERILOG_FILES = $(LOGIC_DIR)slot_tune_cal.sv
export SDC_FILE      = $(LOGIC_DIR)constraint.sdc
# SystemVerilog (enums, typed functions)
export SYNTH_HDL_FRONTEND = slang
# the RTL's clock gates as the platform's latch gate (cells_clkgate_hd.v)
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# slow: ss, -40 C, 1.60 V (the project's 1.62 V); fast: ff, 100 C, 1.95 V (85 C, 1.98 V): the nearest views
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ~3,900 um^2 of cells: ~50% of the core (81% in 70 x 70 um stopped CTS's legaliser)
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 10 10 100 100
export PLACE_DENSITY = 0.5
# the ports reach the analog blocks beside it: no port buffers
export DONT_BUFFER_PORTS = 1

# ~45 sinks at 20 MHz, a third of the logic's power: small buffers, large clusters, no dummy loads
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_4 \
  -sink_clustering_size 50 -sink_clustering_max_diameter 200 -dont_use_dummy_load -sink_buffer_max_cap_derate 1.0
