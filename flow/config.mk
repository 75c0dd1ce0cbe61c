# Stock flow settings for the sequencer

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

# Place and route the netlist of the project's own synthesis
export SYNTH_NETLIST_FILES = $(MESRING_ROOT)/build/sequencer/sequencer.v
export SDC_FILE = $(MESRING_ROOT)/flow/sequencer.sdc

# A fixed floorplan: the kit's power grid needs a core wider than one 75.6 um stripe pitch
export DIE_AREA = 0 0 150 150
export CORE_AREA = 30 30 120 120
export PLACE_DENSITY = 0.5

# Repair timing at the slow and fast corners, with hold margin left for the 5% derate
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# Keep the clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
