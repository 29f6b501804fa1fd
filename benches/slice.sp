* slice: does the drawn slice decide the sign of a small input at code 0?
*
* Serves the row slice_decides of signoff/slice.toml (slice.wrong, at most 0, at every corner): the one row of the
* extracted slice alone, so that DRC, LVS and extraction are followed by proof that the layout still compares.
* One hauvra_slice (here the extracted layout) runs four 10 ns cycles with the phases of architecture section 4
* (50 ps edges, from PWL sources), the trim code 0 and the half steps off. The input alternates -5, +5, -5, +5 mV
* about 0.3 V common mode, each side through 1 kOhm, so that every judged decision follows the opposite one (the
* latch and the SR latch must both move, R7). The first cycle starts from power-up and is not judged; q is read
* 0.2 ns before the end of cycles 2 to 4, when the SR latch holds it: +5 mV must give q = 1, -5 mV q = 0.
* Prints wrong (the count of wrong decisions) and the three q levels.

*---- Include
* none: signoff supplies the models and the cell (hauvra_slice)

*---- Options
.option method=gear

*---- Parameters
.param vcm=0.3 rsrc=1k vod=5m

*---- Force
vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vcm}
* differential input, stepped in the reset half of each cycle (at 0.5 ns)
vdt dt 0 pwl(0 {-vod} 10.5n {-vod} 10.55n {vod} 20.5n {vod} 20.55n {-vod} 30.5n {-vod} 30.55n {vod})
etp tip cm dt 0 0.5
etn tin cm dt 0 -0.5
rtp tip vip {rsrc}
rtn tin vin {rsrc}
* phases of one 10 ns period, repeated: clk rise at 0 (compare off, d reset, shift low, then precharge), clk fall
* at 5 ns (precharge off, shift high at 5.15, compare at 5.65, integration at 6.05)
vcmp cmp_b 0 pwl(0 0 50p {vdd} 5.65n {vdd} 5.7n 0 10n 0) r=0
vdr dres 0 pwl(0 0 50p {vdd} 6.05n {vdd} 6.1n 0 10n 0) r=0
vdrb dres_b 0 pwl(0 {vdd} 50p 0 6.05n 0 6.1n {vdd} 10n {vdd}) r=0
vsh shift 0 pwl(0 {vdd} 0.15n {vdd} 0.2n 0 5.15n 0 5.2n {vdd} 10n {vdd}) r=0
vrst rst_b 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0 4.95n 0 5n {vdd} 10n {vdd}) r=0
* code 0, half steps off
vp5 dp5 0 0
vp4 dp4 0 0
vp3 dp3 0 0
vp2 dp2 0 0
vp1 dp1 0 0
vp0 dp0 0 0
vn5 dn5 0 0
vn4 dn4 0 0
vn3 dn3 0 0
vn2 dn2 0 0
vn1 dn1 0 0
vn0 dn0 0 0
vhp hp 0 0
vhn hn 0 0

*---- DUT
xdut vip vin rst_b shift cmp_b dres dres_b dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0 hp hn q qb vdd vss
+ hauvra_slice

*---- Probe
.save q qb vdd s1 s2 d1 d2 xdut.s1 xdut.s2 xdut.d1 xdut.d2

*---- Control
.control
set num_threads=1
tran 5p 40n
meas tran q2 find v(q) at=19.8n
meas tran q3 find v(q) at=29.8n
meas tran q4 find v(q) at=39.8n
let vh = 0.5 * v(vdd)[0]
let wrong = (q2 lt vh) + (q3 gt vh) + (q4 lt vh)
echo "wrong = $&wrong"
echo "q_plus_v = $&q2"
echo "q_minus_v = $&q3"
echo "q_plus2_v = $&q4"
.endc
.end
