flow_dir := $(dir $(abspath $(DESIGN_CONFIG)))

export DESIGN_NAME = lwb_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LWB_RTL)
export SDC_FILE = $(flow_dir)lwb_sequencer.sdc
export ABC_CLOCK_PERIOD_IN_PS = 2000

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65

# repair both corners, with the timing repair after the tree done by post_cts.tcl
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)post_cts.tcl
export LWB_SDC = $(SDC_FILE)

# the kit's fanout limit of 8 holds on the clock tree too. clk_run gets no tree: its three
# registers sit on the port, which keeps run a quarter period from the forwarded clock
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
    -distance_between_buffers 50 -clk_nets clk

export MAKE_TRACKS = $(flow_dir)tracks.tcl
export FASTROUTE_TCL = $(flow_dir)fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)pre_global_route.tcl
export DETAILED_ROUTE_ARGS = -min_access_points 1 -drc_report_iter_step 5 -verbose 1

# decap cells as fill break detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
