export DESIGN_NAME = sbd_adder12
export DESIGN_NICKNAME = sbd_adder12
export PLATFORM = ihp-sg13g2

# NETLIST AND VIEWS
# The generated netlist goes in unsynthesised, because synthesis must not restructure hand-placed asynchronous logic.
export SYNTH_NETLIST_FILES = $(BLOCK_NETLIST)
export SDC_FILE = $(FLOW_FILES)/constraint.sdc
export ADDITIONAL_LEFS = $(wildcard $(VIEWS)/lef/sbd_*.lef)
export ADDITIONAL_GDS = $(wildcard $(VIEWS)/gds/sbd_*.gds)
# This platform builds LIB_FILES from TYP_LIB_FILES, which reads ADDITIONAL_TYP_LIBS and not ADDITIONAL_LIBS.
export ADDITIONAL_TYP_LIBS = $(VIEWS)/lib/sg13g2_sbd_tt_1p20V_25C.lib

# KEEP EVERY INSTANCE
export POST_SYNTH_TCL = $(FLOW_FILES)/keep.tcl
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export SKIP_REPAIR_TIE_FANOUT = 1

# FLOORPLAN
# The margin is a multiple of both track pitches, so the core's sites and rows start on our tracks.
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 20.16
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(TRACKS)
export PDN_TCL = $(FLOW_FILES)/pdn.tcl

# FILL
# Decap cells break M1.b in the kit's DRC, so the row gaps get fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
