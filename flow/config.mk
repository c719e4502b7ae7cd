# majpdac_seq on the kit's stock OpenROAD flow
export DESIGN_NAME = majpdac_seq
export DESIGN_NICKNAME = majpdac_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MAJPDAC_ROOT)/rtl/majpdac_seq.sv
export SDC_FILE = $(MAJPDAC_ROOT)/flow/majpdac_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock power grid's TopMetal2 straps need about 100 um of core, far more than
# the cells, so the floorplan is fixed rather than set by utilisation.
export DIE_AREA = 0 0 160 160
export CORE_AREA = 25 25 135 135
export PLACE_DENSITY = 0.6

# repair at both sign-off corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Liberty fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
