* hauvra_slice: one comparator of the quantizer (architecture, section 2). Hand-written.
* hauvra_stage1 + hauvra_latch + a hauvra_dac on s1 (trim bits dp, half step hp) + a hauvra_dac on s2 (trim bits
* dn, half step hn).
* One-sided trim code c in [-63, 63]: c > 0 sets dn = c (s2 steps down, the threshold rises), c < 0 sets dp = |c|.
* Bits are MSB first: dp5 is the 32-unit group.
* Half step (R12): hp lowers the threshold by about half a step (s1), hn raises it (s2). The start-up search holds
* the one that pushes against the trim's direction during its magnitude steps (hp for a positive trim, hn for a
* negative one) and releases both at done (rtl/hauvra_cal.sv).
.subckt hauvra_slice vip vin rst_b shift cmp_b dres dres_b
+ dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0 hp hn q qb vdd vss
xst vip vin s1 s2 d1 d2 rst_b cmp_b dres vdd vss hauvra_stage1
xl d1 d2 dres_b q qb vdd vss hauvra_latch
xdp s1 dp5 dp4 dp3 dp2 dp1 dp0 hp shift rst_b vdd vss hauvra_dac
xdn s2 dn5 dn4 dn3 dn2 dn1 dn0 hn shift rst_b vdd vss hauvra_dac
.ends hauvra_slice
