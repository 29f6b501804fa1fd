# hauvra_cal's constraints: the flow's repair (flow/config.mk) and the cal_flow timing figures (flow/run.sh).
#
# The logic is timed where the quantizer puts its edges (architecture, section 4): q is decided late in the compare
# half and sampled at the next rise, and the trims must settle in the reset half, while shift is low. Port delays
# count from the registers' mean clock arrival (signoff's at_mean_arrival, sourced below): before the tree that is
# the clock itself; once it is built (flow/post_cts.tcl, and the timing report) the tree's latency earns the q
# inputs no credit.

set period 10.0
create_clock -name clk -period $period [get_ports clk]

# The specification's 5 % derate, early and late, on cells and nets.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

set_input_transition 0.10 [get_ports {clk rst_n}]
# q: the latch's NOR SR output; the kit's nor2_2 rises in 0.26 ns into 12 fF at ss_100C_1v60 (its Liberty), taken
# for the latch's edge.
set_input_transition 0.25 [get_ports {q[*]}]
# The trim bits' load: the largest NAND gate they drive in a DAC (bit 5: 3 um PMOS and 6 um NMOS at L = 0.15 um,
# about 15 fF estimated from the gate area and overlap) and the wire into the slice, rounded up to 50 fF.
set_load 0.05 [all_outputs]

source /opt/signoff/sdc.tcl
set at_clk [at_mean_arrival clk]

# q (design review R15): the comparators decide in the compare half, after the clock falls, and are sampled at the
# next rise. Latest arrival, after the rise: half a period, then clk fall to dres at a slice and the decision delay
# at code +-63 and 1 mV, both at ss_cold, the slowest corner. From the README's run G (the in-tree sign-off run of
# the drawn, extracted slice): decision_delay 2.17 ns at ss_cold; timing_slack 0.37 ns at ss_cold, which is
# 5 ns - t(clk fall -> dres) - 2.17 ns - 0.3 ns (the flat setup that run G counted), so t(clk fall -> dres) =
# 2.16 ns.
# 5 + 2.16 + 2.17 = 9.33 ns. Earliest change: the SR latch holds q through the reset half, so q cannot move before
# the clock falls, half a period after the rise.
set q_late  [expr {$period / 2 + 2.16 + 2.17}]
set q_early [expr {$period / 2}]
set_input_delay {*}$at_clk -max $q_late  [get_ports {q[*]}]
set_input_delay {*}$at_clk -min $q_early [get_ports {q[*]}]

# rst_n is asynchronous (a pin of the quantizer) and reaches only the synchroniser's two reset pins, which is what
# the synchroniser is for: no clock edge bounds it, so it gets a bound of one period on its wire and no hold check.
# Its input delay only names the clock; the bound replaces the clocked check.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Outputs: dp, dn, hp, hn drive the DAC's NAND gates and cal the mux. The trims change right after a rising edge and
# must be settled while shift is low, before the clock falls half a period later (architecture, section 4). The
# budget is 3 ns after the rise, which leaves 2 ns for the wire across the slices and the gates before the fall. It
# counts from the registers' clock, which the tree delays from the clk pin (its latency: cal_flow's path reports).
# Any change after the rise is allowed (the comparator is in reset from the rise), so the early bound is 0.
set_output_delay {*}$at_clk -max [expr {$period - 3.0}] [all_outputs]
set_output_delay {*}$at_clk -min 0.0 [all_outputs]
