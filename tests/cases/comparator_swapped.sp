* The behavioural comparator of the decision tests with its polarity swapped: q = 1 below 12.34 mV. The decision
* bench must refuse it. clk high is the reset half (both latch outputs at vdd, q held); clk low is the compare half,
* where out2 falls for q = 1 and out1 for q = 0. q is an SR output: set by out2 low, reset by out1 low.
.param vdd=1.8 vth=12.34m pol=-1
vclk clk 0 pulse(1.8 0 1n 50p 50p 4.95n 10n)
vp p 0 pwl(0 0.3 1 0.3)
vn n 0 pwl(0 0.3 1 0.3)
* u: 1 above the threshold; the gain makes it digital 1 uV away from it
bu u 0 v = 0.5 * (1 + tanh({pol} * 1e6 * (v(p) - v(n) - {vth})))
bo1 out1 0 v = {vdd} * (1 - (1 - v(u)) * (1 - v(clk) / {vdd}))
bo2 out2 0 v = {vdd} * (1 - v(u) * (1 - v(clk) / {vdd}))
* SR output: 1 mA into 10 fF (10 ps) towards vdd or 0 once the latch outputs are apart by half the supply
bq 0 q i = 1m * (0.5 * (1 + tanh(20 * (v(out1) - v(out2) - {vdd / 2}))) * ({vdd} - v(q))
+ - 0.5 * (1 + tanh(20 * (v(out2) - v(out1) - {vdd / 2}))) * v(q))
cq q 0 10f
rq q 0 1g
.end
