* hauvra_cal_ngspice: the calibration logic (rtl/hauvra_cal.sv) in an ngspice deck, through d_cosim and Icarus.
* `make cosim` compiles build/cosim/hauvra_cal.vvp first. The deck must define .param vdd (the supply, V).
*
* Ports: clk rst_n q0..q6 | vdd vss | cal done sat0..sat6 | for comparator i = 0..6: dp{i}_5..dp{i}_0
* dn{i}_5..dn{i}_0 hp{i} hn{i}. Every signal is analog, referred to vss.
*
* Timing. Inputs are detected at vdd/2, 10 ps after the crossing. d_cosim schedules each output change 1 ns
* after the Icarus event that caused it (its `delay`), and the output bridges ramp in 50 ps. So the trims
* move from 1.01 ns after clk crosses vdd/2, once phase shift has fallen (at least 150 ps after the clk
* rise, architecture section 4) and the bottom plates are back at vdd; they settle well before clk falls.
* The delay sits in d_cosim and not in the Verilog, because d_cosim adds its own delay (1 ns by default,
* at least 1 ps) to any change Icarus makes: a #delay there would add to it, not replace it.
* vdd sets no level here: the output levels come from .param vdd, the same value the deck puts on vdd.
* d_cosim starts every output at 0, so cal reads 0 for the first 1 ns of a run and then 1 (reset).

* The supplies come right after the control ports, not last: with more than 100 ports, ngspice 45 silently
* turns a node past the 100th whose name is also a .param (vdd) into a new node "{vdd}" (seen here: the
* whole quantizer then sat near 0.08 V).
.subckt hauvra_cal_ngspice clk rst_n q0 q1 q2 q3 q4 q5 q6 vdd vss cal done sat0 sat1 sat2 sat3 sat4 sat5 sat6
+ dp0_5 dp0_4 dp0_3 dp0_2 dp0_1 dp0_0 dn0_5 dn0_4 dn0_3 dn0_2 dn0_1 dn0_0 hp0 hn0
+ dp1_5 dp1_4 dp1_3 dp1_2 dp1_1 dp1_0 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0 hp1 hn1
+ dp2_5 dp2_4 dp2_3 dp2_2 dp2_1 dp2_0 dn2_5 dn2_4 dn2_3 dn2_2 dn2_1 dn2_0 hp2 hn2
+ dp3_5 dp3_4 dp3_3 dp3_2 dp3_1 dp3_0 dn3_5 dn3_4 dn3_3 dn3_2 dn3_1 dn3_0 hp3 hn3
+ dp4_5 dp4_4 dp4_3 dp4_2 dp4_1 dp4_0 dn4_5 dn4_4 dn4_3 dn4_2 dn4_1 dn4_0 hp4 hn4
+ dp5_5 dp5_4 dp5_3 dp5_2 dp5_1 dp5_0 dn5_5 dn5_4 dn5_3 dn5_2 dn5_1 dn5_0 hp5 hn5
+ dp6_5 dp6_4 dp6_3 dp6_2 dp6_1 dp6_0 dn6_5 dn6_4 dn6_3 dn6_2 dn6_1 dn6_0 hp6 hn6

* Inputs: threshold at vdd/2 with no unknown band, so a slow edge never reaches the logic as x.
ain [%vd(clk vss) %vd(rst_n vss)
+ %vd(q0 vss) %vd(q1 vss) %vd(q2 vss) %vd(q3 vss)
+ %vd(q4 vss) %vd(q5 vss) %vd(q6 vss)]
+ [clk_d rst_n_d q0_d q1_d q2_d q3_d q4_d q5_d q6_d] hauvra_cal_in

* The logic. Icarus takes the module's ports in declaration order and each port MSB first, so the lists
* read as hauvra_cal_cosim's din, then status and trim0..trim6 (no port wider than 32 bits; a trim port is
* {dp, dn, hp, hn}, 14 bits).
acal [clk_d rst_n_d q0_d q1_d q2_d q3_d q4_d q5_d q6_d]
+ [cal_d done_d sat0_d sat1_d sat2_d sat3_d sat4_d sat5_d sat6_d
+ dp0_5_d dp0_4_d dp0_3_d dp0_2_d dp0_1_d dp0_0_d dn0_5_d dn0_4_d dn0_3_d dn0_2_d dn0_1_d dn0_0_d hp0_d hn0_d
+ dp1_5_d dp1_4_d dp1_3_d dp1_2_d dp1_1_d dp1_0_d dn1_5_d dn1_4_d dn1_3_d dn1_2_d dn1_1_d dn1_0_d hp1_d hn1_d
+ dp2_5_d dp2_4_d dp2_3_d dp2_2_d dp2_1_d dp2_0_d dn2_5_d dn2_4_d dn2_3_d dn2_2_d dn2_1_d dn2_0_d hp2_d hn2_d
+ dp3_5_d dp3_4_d dp3_3_d dp3_2_d dp3_1_d dp3_0_d dn3_5_d dn3_4_d dn3_3_d dn3_2_d dn3_1_d dn3_0_d hp3_d hn3_d
+ dp4_5_d dp4_4_d dp4_3_d dp4_2_d dp4_1_d dp4_0_d dn4_5_d dn4_4_d dn4_3_d dn4_2_d dn4_1_d dn4_0_d hp4_d hn4_d
+ dp5_5_d dp5_4_d dp5_3_d dp5_2_d dp5_1_d dp5_0_d dn5_5_d dn5_4_d dn5_3_d dn5_2_d dn5_1_d dn5_0_d hp5_d hn5_d
+ dp6_5_d dp6_4_d dp6_3_d dp6_2_d dp6_1_d dp6_0_d dn6_5_d dn6_4_d dn6_3_d dn6_2_d dn6_1_d dn6_0_d hp6_d hn6_d]
+ hauvra_cal_logic

* Outputs.
aflags [cal_d done_d sat0_d sat1_d sat2_d sat3_d sat4_d sat5_d sat6_d]
+ [%vd(cal vss) %vd(done vss) %vd(sat0 vss) %vd(sat1 vss) %vd(sat2 vss)
+ %vd(sat3 vss) %vd(sat4 vss) %vd(sat5 vss) %vd(sat6 vss)] hauvra_cal_out
atrim0 [dp0_5_d dp0_4_d dp0_3_d dp0_2_d dp0_1_d dp0_0_d dn0_5_d dn0_4_d dn0_3_d dn0_2_d dn0_1_d dn0_0_d hp0_d hn0_d]
+ [%vd(dp0_5 vss) %vd(dp0_4 vss) %vd(dp0_3 vss) %vd(dp0_2 vss) %vd(dp0_1 vss) %vd(dp0_0 vss)
+ %vd(dn0_5 vss) %vd(dn0_4 vss) %vd(dn0_3 vss) %vd(dn0_2 vss) %vd(dn0_1 vss) %vd(dn0_0 vss) %vd(hp0 vss) %vd(hn0 vss)]
+ hauvra_cal_out
atrim1 [dp1_5_d dp1_4_d dp1_3_d dp1_2_d dp1_1_d dp1_0_d dn1_5_d dn1_4_d dn1_3_d dn1_2_d dn1_1_d dn1_0_d hp1_d hn1_d]
+ [%vd(dp1_5 vss) %vd(dp1_4 vss) %vd(dp1_3 vss) %vd(dp1_2 vss) %vd(dp1_1 vss) %vd(dp1_0 vss)
+ %vd(dn1_5 vss) %vd(dn1_4 vss) %vd(dn1_3 vss) %vd(dn1_2 vss) %vd(dn1_1 vss) %vd(dn1_0 vss) %vd(hp1 vss) %vd(hn1 vss)]
+ hauvra_cal_out
atrim2 [dp2_5_d dp2_4_d dp2_3_d dp2_2_d dp2_1_d dp2_0_d dn2_5_d dn2_4_d dn2_3_d dn2_2_d dn2_1_d dn2_0_d hp2_d hn2_d]
+ [%vd(dp2_5 vss) %vd(dp2_4 vss) %vd(dp2_3 vss) %vd(dp2_2 vss) %vd(dp2_1 vss) %vd(dp2_0 vss)
+ %vd(dn2_5 vss) %vd(dn2_4 vss) %vd(dn2_3 vss) %vd(dn2_2 vss) %vd(dn2_1 vss) %vd(dn2_0 vss) %vd(hp2 vss) %vd(hn2 vss)]
+ hauvra_cal_out
atrim3 [dp3_5_d dp3_4_d dp3_3_d dp3_2_d dp3_1_d dp3_0_d dn3_5_d dn3_4_d dn3_3_d dn3_2_d dn3_1_d dn3_0_d hp3_d hn3_d]
+ [%vd(dp3_5 vss) %vd(dp3_4 vss) %vd(dp3_3 vss) %vd(dp3_2 vss) %vd(dp3_1 vss) %vd(dp3_0 vss)
+ %vd(dn3_5 vss) %vd(dn3_4 vss) %vd(dn3_3 vss) %vd(dn3_2 vss) %vd(dn3_1 vss) %vd(dn3_0 vss) %vd(hp3 vss) %vd(hn3 vss)]
+ hauvra_cal_out
atrim4 [dp4_5_d dp4_4_d dp4_3_d dp4_2_d dp4_1_d dp4_0_d dn4_5_d dn4_4_d dn4_3_d dn4_2_d dn4_1_d dn4_0_d hp4_d hn4_d]
+ [%vd(dp4_5 vss) %vd(dp4_4 vss) %vd(dp4_3 vss) %vd(dp4_2 vss) %vd(dp4_1 vss) %vd(dp4_0 vss)
+ %vd(dn4_5 vss) %vd(dn4_4 vss) %vd(dn4_3 vss) %vd(dn4_2 vss) %vd(dn4_1 vss) %vd(dn4_0 vss) %vd(hp4 vss) %vd(hn4 vss)]
+ hauvra_cal_out
atrim5 [dp5_5_d dp5_4_d dp5_3_d dp5_2_d dp5_1_d dp5_0_d dn5_5_d dn5_4_d dn5_3_d dn5_2_d dn5_1_d dn5_0_d hp5_d hn5_d]
+ [%vd(dp5_5 vss) %vd(dp5_4 vss) %vd(dp5_3 vss) %vd(dp5_2 vss) %vd(dp5_1 vss) %vd(dp5_0 vss)
+ %vd(dn5_5 vss) %vd(dn5_4 vss) %vd(dn5_3 vss) %vd(dn5_2 vss) %vd(dn5_1 vss) %vd(dn5_0 vss) %vd(hp5 vss) %vd(hn5 vss)]
+ hauvra_cal_out
atrim6 [dp6_5_d dp6_4_d dp6_3_d dp6_2_d dp6_1_d dp6_0_d dn6_5_d dn6_4_d dn6_3_d dn6_2_d dn6_1_d dn6_0_d hp6_d hn6_d]
+ [%vd(dp6_5 vss) %vd(dp6_4 vss) %vd(dp6_3 vss) %vd(dp6_2 vss) %vd(dp6_1 vss) %vd(dp6_0 vss)
+ %vd(dn6_5 vss) %vd(dn6_4 vss) %vd(dn6_3 vss) %vd(dn6_2 vss) %vd(dn6_1 vss) %vd(dn6_0 vss) %vd(hp6 vss) %vd(hn6 vss)]
+ hauvra_cal_out

.model hauvra_cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model hauvra_cal_logic d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/cosim/hauvra_cal.vvp"]
* An unknown output would show at vdd/2; the logic resets every bit, so none is expected.
.model hauvra_cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.ends hauvra_cal_ngspice
