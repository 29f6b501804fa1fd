* quantizer: the whole Hauvra quantizer on transistors with its calibration logic acting
* (rows ramp_tt, ramp and supply_current).
*
* Why this shape: the ramp is the quantizer's main function and the calibration is what makes it work, so both
* run in one transient with the logic (rtl/hauvra_cal.sv) co-simulated through d_cosim and Icarus. The inputs come
* from sources through 1 kOhm and the clock has 50 ps edges behind 100 Ohm. During calibration the sources hold
* the ramp's full-scale start (-4.5 LSB) on inp, inn, so an input that leaks through the mux would show as
* misplaced transitions (R1). After calibration (done) the input ramps slowly from -4.5 to +4.5 LSB over 80
* cycles, about 9 samples a code. Mean supply current is taken from the transient over the ramp, with the phase
* generator included and the logic outside (architecture section 5).
* The post script (benches/ramp.py) samples q at each clock rise, as the logic does, and prints ramp_errors,
* missing_codes, bubbles, the seven final trims, the half steps still held after calibration (none expected: the
* logic releases them at done, R12) and each comparator's transition against its target.

*---- Include: signoff supplies models and the leaf cells (the extracted slice, the phase generator, the mux);
* the SPICE level above them and the logic's wrapper
.include $ROOT/design/spice/hauvra_quantizer.spice
.include $ROOT/benches/hauvra_cal_cosim.spice

*---- Options: output at 0.5 ns steps (interpolated); the solver keeps its own steps, at most 40 ps and with no
* device bypass, as in the decision benches, since the calibration decides near each threshold here too (design
* notes 14). KLU solves the sparse matrix (design notes 19).
.options method=gear interp klu

*---- Parameters
.param tcyc=10n lsb={vdd/36} vfs={4.5*lsb}
* reset is released at 22 ns, so the logic's first edge out of it (E0 of rtl/hauvra_cal.sv) is at 30 ns and done
* rises 45 cycles later, at 480 ns (cycle 48); the ramp starts five cycles after done, at cycle 53
.param tramp0={53*tcyc} tramp1={133*tcyc} tstop={134*tcyc}

*---- Force
vdd vdd 0 {vdd}
vss vss 0 0
* clock: high (reset half) first; rises at every multiple of tcyc, where the logic samples q
vclk clk0 0 pulse({vdd} 0 {tcyc/2} 50p 50p {tcyc/2-50p} {tcyc})
rclk clk0 clk 100
* logic reset for two cycles, then calibration (45 cycles from the first clk rise after the release)
vrst rst_n 0 pwl(0 0 {2*tcyc+2n} 0 {2*tcyc+2.05n} {vdd})
* differential input at 0.3 V common mode through 1 kOhm: -4.5 LSB held, then the ramp to +4.5 LSB
vp p0 0 pwl(0 {0.3-vfs/2} {tramp0} {0.3-vfs/2} {tramp1} {0.3+vfs/2} {tstop} {0.3+vfs/2})
vn n0 0 pwl(0 {0.3+vfs/2} {tramp0} {0.3+vfs/2} {tramp1} {0.3-vfs/2} {tstop} {0.3-vfs/2})
rp p0 inp 1k
rn n0 inn 1k
vcm vcm 0 0.3
* supply charge meter (bench instrument): v(qdd) starts at 0 and falls by 1 V a nC drawn from vdd
fqdd 0 qdd vdd 1
cqdd qdd 0 1n
rqdd qdd 0 1e15
.ic v(qdd)=0

*---- DUT: the quantizer and its calibration logic
xq inp inn vcm clk cal vdd vss
+ dp0_5 dp0_4 dp0_3 dp0_2 dp0_1 dp0_0 dn0_5 dn0_4 dn0_3 dn0_2 dn0_1 dn0_0 hp0 hn0
+ dp1_5 dp1_4 dp1_3 dp1_2 dp1_1 dp1_0 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0 hp1 hn1
+ dp2_5 dp2_4 dp2_3 dp2_2 dp2_1 dp2_0 dn2_5 dn2_4 dn2_3 dn2_2 dn2_1 dn2_0 hp2 hn2
+ dp3_5 dp3_4 dp3_3 dp3_2 dp3_1 dp3_0 dn3_5 dn3_4 dn3_3 dn3_2 dn3_1 dn3_0 hp3 hn3
+ dp4_5 dp4_4 dp4_3 dp4_2 dp4_1 dp4_0 dn4_5 dn4_4 dn4_3 dn4_2 dn4_1 dn4_0 hp4 hn4
+ dp5_5 dp5_4 dp5_3 dp5_2 dp5_1 dp5_0 dn5_5 dn5_4 dn5_3 dn5_2 dn5_1 dn5_0 hp5 hn5
+ dp6_5 dp6_4 dp6_3 dp6_2 dp6_1 dp6_0 dn6_5 dn6_4 dn6_3 dn6_2 dn6_1 dn6_0 hp6 hn6
+ q0 q1 q2 q3 q4 q5 q6 hauvra_quantizer
xcal clk rst_n q0 q1 q2 q3 q4 q5 q6 vdd vss cal done sat0 sat1 sat2 sat3 sat4 sat5 sat6
+ dp0_5 dp0_4 dp0_3 dp0_2 dp0_1 dp0_0 dn0_5 dn0_4 dn0_3 dn0_2 dn0_1 dn0_0 hp0 hn0
+ dp1_5 dp1_4 dp1_3 dp1_2 dp1_1 dp1_0 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0 hp1 hn1
+ dp2_5 dp2_4 dp2_3 dp2_2 dp2_1 dp2_0 dn2_5 dn2_4 dn2_3 dn2_2 dn2_1 dn2_0 hp2 hn2
+ dp3_5 dp3_4 dp3_3 dp3_2 dp3_1 dp3_0 dn3_5 dn3_4 dn3_3 dn3_2 dn3_1 dn3_0 hp3 hn3
+ dp4_5 dp4_4 dp4_3 dp4_2 dp4_1 dp4_0 dn4_5 dn4_4 dn4_3 dn4_2 dn4_1 dn4_0 hp4 hn4
+ dp5_5 dp5_4 dp5_3 dp5_2 dp5_1 dp5_0 dn5_5 dn5_4 dn5_3 dn5_2 dn5_1 dn5_0 hp5 hn5
+ dp6_5 dp6_4 dp6_3 dp6_2 dp6_1 dp6_0 dn6_5 dn6_4 dn6_3 dn6_2 dn6_1 dn6_0 hp6 hn6 hauvra_cal_ngspice

*---- Probe
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(done) v(cal) v(p0) v(n0) v(qdd)
.save v(dp0_5) v(dp0_4) v(dp0_3) v(dp0_2) v(dp0_1) v(dp0_0) v(dn0_5) v(dn0_4) v(dn0_3) v(dn0_2) v(dn0_1) v(dn0_0)
+ v(hp0) v(hn0)
.save v(dp1_5) v(dp1_4) v(dp1_3) v(dp1_2) v(dp1_1) v(dp1_0) v(dn1_5) v(dn1_4) v(dn1_3) v(dn1_2) v(dn1_1) v(dn1_0)
+ v(hp1) v(hn1)
.save v(dp2_5) v(dp2_4) v(dp2_3) v(dp2_2) v(dp2_1) v(dp2_0) v(dn2_5) v(dn2_4) v(dn2_3) v(dn2_2) v(dn2_1) v(dn2_0)
+ v(hp2) v(hn2)
.save v(dp3_5) v(dp3_4) v(dp3_3) v(dp3_2) v(dp3_1) v(dp3_0) v(dn3_5) v(dn3_4) v(dn3_3) v(dn3_2) v(dn3_1) v(dn3_0)
+ v(hp3) v(hn3)
.save v(dp4_5) v(dp4_4) v(dp4_3) v(dp4_2) v(dp4_1) v(dp4_0) v(dn4_5) v(dn4_4) v(dn4_3) v(dn4_2) v(dn4_1) v(dn4_0)
+ v(hp4) v(hn4)
.save v(dp5_5) v(dp5_4) v(dp5_3) v(dp5_2) v(dp5_1) v(dp5_0) v(dn5_5) v(dn5_4) v(dn5_3) v(dn5_2) v(dn5_1) v(dn5_0)
+ v(hp5) v(hn5)
.save v(dp6_5) v(dp6_4) v(dp6_3) v(dp6_2) v(dp6_1) v(dp6_0) v(dn6_5) v(dn6_4) v(dn6_3) v(dn6_2) v(dn6_1) v(dn6_0)
+ v(hp6) v(hn6)

*---- Control
.control
set num_threads=1
* ngspice lowers the truncation tolerance trtol from 7 to 1 for the whole circuit once any XSPICE instance is in it
* (here the logic's bridges and d_cosim); xtrtol keeps the analog time-step control of the other benches
* (design notes 23)
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 0.5n 1.34u 0 40p
meas tran q_ramp0 find v(qdd) at=0.53u
meas tran q_ramp1 find v(qdd) at=1.33u
let idd = (q_ramp0 - q_ramp1) * 1n / 0.8u * 1e6
echo "idd_ua = $&idd"
wrdata ramp.txt v(clk) v(done) v(p0) v(n0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
+ v(dp0_5) v(dp0_4) v(dp0_3) v(dp0_2) v(dp0_1) v(dp0_0) v(dn0_5) v(dn0_4) v(dn0_3) v(dn0_2) v(dn0_1) v(dn0_0) v(hp0)
+ v(hn0) v(dp1_5) v(dp1_4) v(dp1_3) v(dp1_2) v(dp1_1) v(dp1_0) v(dn1_5) v(dn1_4) v(dn1_3) v(dn1_2) v(dn1_1) v(dn1_0)
+ v(hp1) v(hn1) v(dp2_5) v(dp2_4) v(dp2_3) v(dp2_2) v(dp2_1) v(dp2_0) v(dn2_5) v(dn2_4) v(dn2_3) v(dn2_2) v(dn2_1)
+ v(dn2_0) v(hp2) v(hn2) v(dp3_5) v(dp3_4) v(dp3_3) v(dp3_2) v(dp3_1) v(dp3_0) v(dn3_5) v(dn3_4) v(dn3_3) v(dn3_2)
+ v(dn3_1) v(dn3_0) v(hp3) v(hn3) v(dp4_5) v(dp4_4) v(dp4_3) v(dp4_2) v(dp4_1) v(dp4_0) v(dn4_5) v(dn4_4) v(dn4_3)
+ v(dn4_2) v(dn4_1) v(dn4_0) v(hp4) v(hn4) v(dp5_5) v(dp5_4) v(dp5_3) v(dp5_2) v(dp5_1) v(dp5_0) v(dn5_5) v(dn5_4)
+ v(dn5_3) v(dn5_2) v(dn5_1) v(dn5_0) v(hp5) v(hn5) v(dp6_5) v(dp6_4) v(dp6_3) v(dp6_2) v(dp6_1) v(dp6_0) v(dn6_5)
+ v(dn6_4) v(dn6_3) v(dn6_2) v(dn6_1) v(dn6_0) v(hp6) v(hn6)
.endc
.end
