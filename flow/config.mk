# hauvra_cal through the kit's stock OpenROAD flow (ORFS, sky130hd): the configuration that flow/run.sh hands to
# $FLOW_HOME/Makefile. The block is small (1,159 cells out of synthesis, 10,900 um2, in the cal_flow run of the q
# flip-flop's commit), so the die is sized from the cells, at 35 % utilisation and a placement density of 0.5. The
# flow repairs timing at the slow and the fast corner at once (CORNERS), and its repair after the clock tree is our
# own (POST_CTS_TCL), so that the SDC is read again once the tree exists and the port budgets count from the
# registers' mean clock arrival.
export DESIGN_NAME     = hauvra_cal
export DESIGN_NICKNAME = hauvra_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(HAUVRA_ROOT)/rtl/hauvra_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HAUVRA_ROOT)/flow/hauvra_cal.sdc
# ORFS unsets SDC_FILE after synthesis; the repair after the tree reads the SDC under this name.
export HAUVRA_SDC         = $(SDC_FILE)

# The slow and fast ends of the kit's Liberty, the same two that a sky130hd block is timed at without corners of its
# own; both lie beyond the quantizer's 1.71 to 1.89 V and -40 to 85 C.
SKY130HD_LIB    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Only the outputs get port buffers: q's buffer would sit between the pin and its capture flip-flop, where q already
# arrives 9.33 ns after the rise (flow/hauvra_cal.sdc); the latch's SR output drives the flip-flop's D pin itself.
export BUFFER_PORTS_ARGS = -outputs

export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.5

# Hold is repaired with 50 ps to spare; setup at the q inputs is what the rows judge, so no setup margin is added.
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HAUVRA_ROOT)/flow/post_cts.tcl
# Past the worst path, repair only the worst 5 % of the failing endpoints, as ORFS suggests for run time.
export TNS_END_PERCENT        = 5
# The repair after the tree (flow/post_cts.tcl) is the one repair of setup and hold; the second, after global
# routing, took about 30 s of a 4.5 min run and moved the slack by under 0.1 ns on the logic before its q flip-flop.
export SKIP_INCREMENTAL_REPAIR = 1
