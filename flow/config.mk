FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
SC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = esparto_digital
export PLATFORM = sky130hd

export VERILOG_FILES = $(RTL_DIR)/esparto_sync.sv $(RTL_DIR)/esparto_mash.sv \
                       $(RTL_DIR)/esparto_registers.sv $(RTL_DIR)/esparto_sequencer.sv \
                       $(RTL_DIR)/esparto_digital.sv
export SDC_FILE = $(FLOW_DIR)/esparto_digital.sdc

# abc turns the modulator's adders into slow ripple chains
export SYNTH_ARGS = -noabc

# the modulator's half-period adder needs a faster architecture than the default map gives
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# slow: 1.60 V at 100 C, fast: 1.95 V at -40 C, both beyond the 1.71 to 1.89 V and -40 to 85 C range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# repair aims above zero, since global routing's parasitics took about 0.3 ns from
# sequencer.trip when repair had stopped at zero slack, and detailed routing took 0.13 ns of hold
# from an input path that repair had left at 0.1 ns
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

export OR_SEED = 1
