# ======================================================================
# config.mk  OpenROAD flow settings of the stage control logic
# ======================================================================

export DESIGN_NAME     = stage_control
export DESIGN_NICKNAME = stage_control
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/logic/gain_register.sv \
                       $(PROJECT_ROOT)/logic/power_down.sv \
                       $(PROJECT_ROOT)/logic/stage_control.sv
export SDC_FILE      = $(PROJECT_ROOT)/logic/flow/constraint.sdc

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

# Slow at 1.60 V and 100 C, fast at 1.95 V and -40 C, the kit's views
# nearest outside the stage's 1.62 to 1.98 V and -20 to 85 C.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 10 10 50 50
export PLACE_DENSITY = 0.6

# The block sits inside the stage, between its pins and the gates of the
# code drivers and phase generator, so its ports get no buffers. Every
# cell of the routed netlist is simulated in transistors in each
# whole-stage run, and port buffers and 8x clock trees would roughly
# double its 270 transistors.
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST      = sky130_fd_sc_hd__clkbuf_1

# The stock arguments, and no dummy loads. To balance the two leaves of
# clk, the tree would get a buffer with its output left unconnected,
# which the netlist converter cannot take.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -buf_list $(CTS_BUF_LIST) -dont_use_dummy_load

# ----------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------

export HOLD_SLACK_MARGIN      = 0.1

# Hold repair takes plain buffers. The delay cells' hvt PMOS read 0.78 uA
# of static current in power-down at ss_hot, most of the standby limit.
export DONT_USE_CELLS = sky130_fd_sc_hd__dlygate4sd1_1 sky130_fd_sc_hd__dlygate4sd2_1 \
                        sky130_fd_sc_hd__dlygate4sd3_1 sky130_fd_sc_hd__dlymetal6s2s_1 \
                        sky130_fd_sc_hd__dlymetal6s4s_1 sky130_fd_sc_hd__dlymetal6s6s_1 \
                        sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
                        sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
                        sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
                        sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/logic/flow/post_cts.tcl
export REGISTER_SDC           = $(SDC_FILE)

# One thread, to keep the run on one core
export NUM_CORES = 1
