* hauvra_quantizer: the whole 3-bit quantizer (architecture, sections 1 and 2). Kept by hand; its regular
* port and slice lines were typed out once by a short loop.
* hauvra_mux + hauvra_phasegen + seven hauvra_slice on the shared input (vip, vin) and phase lines.
* Comparator i (0..6) has the target threshold (i - 3) * VDD/36 on v(vip) - v(vin) and its own trim bits
* dp{i}_5..0, dn{i}_5..0 (MSB first) and half-step bits hp{i}, hn{i} from the calibration logic; q0..q6 is the
* thermometer code.
* The supplies come right after the control ports, not last: with more than 100 ports, ngspice 45 silently
* turns a node past the 100th whose name is also a .param (vdd) into a new node "{vdd}" (seen here: the
* whole quantizer then sat near 0.08 V).
.subckt hauvra_quantizer inp inn vcm clk cal vdd vss
+ dp0_5 dp0_4 dp0_3 dp0_2 dp0_1 dp0_0 dn0_5 dn0_4 dn0_3 dn0_2 dn0_1 dn0_0 hp0 hn0
+ dp1_5 dp1_4 dp1_3 dp1_2 dp1_1 dp1_0 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0 hp1 hn1
+ dp2_5 dp2_4 dp2_3 dp2_2 dp2_1 dp2_0 dn2_5 dn2_4 dn2_3 dn2_2 dn2_1 dn2_0 hp2 hn2
+ dp3_5 dp3_4 dp3_3 dp3_2 dp3_1 dp3_0 dn3_5 dn3_4 dn3_3 dn3_2 dn3_1 dn3_0 hp3 hn3
+ dp4_5 dp4_4 dp4_3 dp4_2 dp4_1 dp4_0 dn4_5 dn4_4 dn4_3 dn4_2 dn4_1 dn4_0 hp4 hn4
+ dp5_5 dp5_4 dp5_3 dp5_2 dp5_1 dp5_0 dn5_5 dn5_4 dn5_3 dn5_2 dn5_1 dn5_0 hp5 hn5
+ dp6_5 dp6_4 dp6_3 dp6_2 dp6_1 dp6_0 dn6_5 dn6_4 dn6_3 dn6_2 dn6_1 dn6_0 hp6 hn6
+ q0 q1 q2 q3 q4 q5 q6
xmux inp inn vcm cal vip vin vdd vss hauvra_mux
xpg clk rst_b shift cmp_b dres dres_b vdd vss hauvra_phasegen
xs0 vip vin rst_b shift cmp_b dres dres_b
+ dp0_5 dp0_4 dp0_3 dp0_2 dp0_1 dp0_0 dn0_5 dn0_4 dn0_3 dn0_2 dn0_1 dn0_0 hp0 hn0 q0 qb0 vdd vss hauvra_slice
xs1 vip vin rst_b shift cmp_b dres dres_b
+ dp1_5 dp1_4 dp1_3 dp1_2 dp1_1 dp1_0 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0 hp1 hn1 q1 qb1 vdd vss hauvra_slice
xs2 vip vin rst_b shift cmp_b dres dres_b
+ dp2_5 dp2_4 dp2_3 dp2_2 dp2_1 dp2_0 dn2_5 dn2_4 dn2_3 dn2_2 dn2_1 dn2_0 hp2 hn2 q2 qb2 vdd vss hauvra_slice
xs3 vip vin rst_b shift cmp_b dres dres_b
+ dp3_5 dp3_4 dp3_3 dp3_2 dp3_1 dp3_0 dn3_5 dn3_4 dn3_3 dn3_2 dn3_1 dn3_0 hp3 hn3 q3 qb3 vdd vss hauvra_slice
xs4 vip vin rst_b shift cmp_b dres dres_b
+ dp4_5 dp4_4 dp4_3 dp4_2 dp4_1 dp4_0 dn4_5 dn4_4 dn4_3 dn4_2 dn4_1 dn4_0 hp4 hn4 q4 qb4 vdd vss hauvra_slice
xs5 vip vin rst_b shift cmp_b dres dres_b
+ dp5_5 dp5_4 dp5_3 dp5_2 dp5_1 dp5_0 dn5_5 dn5_4 dn5_3 dn5_2 dn5_1 dn5_0 hp5 hn5 q5 qb5 vdd vss hauvra_slice
xs6 vip vin rst_b shift cmp_b dres dres_b
+ dp6_5 dp6_4 dp6_3 dp6_2 dp6_1 dp6_0 dn6_5 dn6_4 dn6_3 dn6_2 dn6_1 dn6_0 hp6 hn6 q6 qb6 vdd vss hauvra_slice
* estimated wire loads (not devices): vip and vin run past the seven slices' input pairs
cwip vip vss 15f
cwin vin vss 15f
.ends hauvra_quantizer
