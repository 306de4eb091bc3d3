PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SKY130_HD_LIB = $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# repair at both corners, with a hold margin for the gap between the flow's two-corner session and
# the one-corner check of run.py
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the stock grid's straps repeat every 27 um, so a 40 um core holds one pair in each direction
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# buffer_ports picks a delay cell unless told
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
