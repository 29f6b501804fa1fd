* noise: input-referred noise of one comparator (first stage and latch) at the mid and extreme trim codes
*
* Serves the row noise (noise.noise_mv, at most 1.5 mV rms at every corner) and the stretch row noise_ratio
* (noise.noise_ratio). The figure is an ESTIMATE from .noise: ngspice has no periodic noise analysis and its devices
* are silent in transient, so the clocked comparator is frozen at its integration operating point and its
* small-signal noise is integrated over the noise bandwidth 1/(2 T_int) of the integration window (architecture,
* section 6). Codes: mid c = 0; extreme c = +63 (dn = 63, s2 steps down) and c = -63 (dp = 63, s1 steps down), and
* ext is the worse of the two.
*
* Why the bench is shaped this way:
* - The operating point is read from a transient, not assumed. One slice (stage, latch and both source DACs, so the
*   stage sees its real next stage) runs a compare with the phases of architecture section 4, 50 ps edges and a
*   1 kOhm source on each input. It gives the source levels that the DACs' step and the pre-conduction droop really
*   leave, the window T_int from the release of the d-node reset (dres at vdd/2) to the latch trip, and the mean d
*   level at the trip, V_trip. The trip is where the latch outputs' mean falls 1% below vdd: the release kicks them
*   above vdd, and they come down through it as the cross-coupled pair starts to regenerate. After that the latch,
*   not the stage, holds the decision.
* - Noise decides only near the threshold, so each compare runs at the comparator's threshold for its code: the
*   balance of the frozen stage's d currents gives a first input, and a secant on the d difference at the trip
*   (two compares 5 mV apart) gives the input that leaves none. At the extreme codes both sides then carry about
*   equal currents.
* - Stage noise: the stage frozen at the trip instant (cmp_b = 0, rst_b = vdd, dres = 0; s1, s2 held by sources at
*   their transient levels at that instant; input at the threshold about 0.3 V common mode). Each d node is held at
*   V_trip by an ideal sink of its own pair current and a noiseless resistor to V_trip: the load sets the level and
*   adds no noise, and the input-referred density does not depend on it.
* - Latch noise: the latch's input devices (xm1, xm2) with their gates at V_trip; only their contributions count.
*   The latch is held in precharge so that its operating point is defined, with the precharge gates driven 1 V
*   below ground (a bench bias): its stack nodes then sit high enough for the input devices to be saturated, as at
*   the trip (each code's line prints the stack node's level). With the gates at 0 V the stack nodes would sit
*   lower, in triode, and read this term high. The term is referred to the comparator's input through the stage's
*   gain A = d(v(d1) - v(d2))/d(vdiff) at the trip instant, from the two compares 5 mV apart.
* - Both input-referred densities are integrated from 1 kHz (so flicker noise is counted) to
*   1/(2 T_int), and added in power: noise = sqrt(stage^2 + (latch/A)^2). The source's 1 kOhm is noiseless: its
*   noise is the driver's, not the comparator's.
* Prints noise_mv (worse of mid and ext), noise_mid_mv, noise_ext_mv, noise_ratio (ext over mid), in mV rms, and a
* line a code with the window, trip level, source levels, threshold, gain and the two shares.

*---- Include
* The frozen-stage method needs the stage, the latch and the DACs as cells of their own, so this bench takes their
* schematics (the xschem netlists, `make netlist`), not the extracted slice, whose stage and latch are one flat cell,
* and adds the drawn slice's wiring on d and s as lumped capacitors (below): the noise figure is a schematic
* estimate with the extracted wiring. signoff supplies the models.
.include $ROOT/build/xschem/hauvra_stage1.spice
.include $ROOT/build/xschem/hauvra_latch.spice
.include $ROOT/build/xschem/hauvra_dac.spice

*---- Options
* the default sparse solver: KLU breaks .noise
.option sparse

*---- Parameters
.param vcm=0.3          $ input common mode
.param rsrc=1k          $ source impedance of each input (architecture, section 1)
.param tr=50p           $ phase edges
.param t_rst=0.1n       $ precharge of s ends (rst_b rises)
.param t_sh=0.3n        $ the DACs step (shift rises)
.param t_cmp=0.8n       $ compare switches close, 0.5 ns after the step (0.30 to 0.49 ns, architecture section 4)
.param t_rel=1.3n       $ d-node reset released, 0.5 ns after the compare switches (0.45 to 0.72 ns there)

*---- Force
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
* slice: differential input vdt about the common mode, through the source impedance
vdt dt 0 0
etp tip cm dt 0 0.5
etn tin cm dt 0 -0.5
rtp tip vip {rsrc} noisy=0
rtn tin vin {rsrc} noisy=0
* phases, from the precharge state
vrst rst_b 0 pwl(0 0 {t_rst} 0 {t_rst+tr} {vdd})
vsh shift 0 pwl(0 0 {t_sh} 0 {t_sh+tr} {vdd})
vcmp cmp_b 0 pwl(0 {vdd} {t_cmp} {vdd} {t_cmp+tr} 0)
vdr dres 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel+tr} 0)
vdrb dres_b 0 pwl(0 0 {t_rel} 0 {t_rel+tr} {vdd})
* trim bits, set for each code in the control section (dp on the s1 DAC, dn on the s2 DAC, MSB first)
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
* frozen stage: input vdf (the noise input) about the common mode, through the same source impedance
vdf df 0 dc 0 ac 1
efp fip cm df 0 0.5
efn fin cm df 0 -0.5
rfp fip fvip {rsrc} noisy=0
rfn fin fvin {rsrc} noisy=0
vs1f fs1 0 {vdd}
vs2f fs2 0 {vdd}
vrstf frst_b 0 {vdd}
vcmpf fcmp_b 0 0
vdrf fdres 0 0
* d loads: a noiseless resistor to the trip level, and a sink of the pair's current (both set in control)
rl1f fd1 ft1 10k noisy=0
rl2f fd2 ft2 10k noisy=0
vt1f ft1 0 0.9
vt2f ft2 0 0.9
is1f fd1 0 0
is2f fd2 0 0
* frozen latch: differential input vdl about the trip level (set in control), precharge held with its gates 1 V
* below ground so that the stack nodes stay above the input devices' saturation voltage
vlc lc 0 0.9
vdl dl 0 dc 0 ac 1
elp ld1 lc dl 0 0.5
eln ld2 lc dl 0 -0.5
vlrb ldres_b 0 -1

*---- DUT
* the slice that runs the compares
xst vip vin s1 s2 d1 d2 rst_b cmp_b dres vdd 0 hauvra_stage1
xl d1 d2 dres_b q qb vdd 0 hauvra_latch
xdp s1 dp5 dp4 dp3 dp2 dp1 dp0 0 shift rst_b vdd 0 hauvra_dac
xdn s2 dn5 dn4 dn3 dn2 dn1 dn0 0 shift rst_b vdd 0 hauvra_dac
* the drawn slice's wiring, typed from its extraction (design notes 15) and the DAC tile's (design notes 13):
* d to the latch 16 fF; each s 28.5 fF to substrate, 12 fF of straps over its own plates (lumped to ground here,
* so a little less shift at code 63 than the array gives) and 53 fF over Cfix's rows to vdd; the s figures are the
* tile's per-unit figures (hauvra_dac's note) times the units, not the drawn slice's extraction
cwd1 d1 0 16f
cwd2 d2 0 16f
cws1 s1 0 40.5f
cws2 s2 0 40.5f
cwf1 s1 vdd 53f
cwf2 s2 vdd 53f
* the stage frozen at the trip instant, and the latch whose input devices' noise is counted
xsf fvip fvin fs1 fs2 fd1 fd2 frst_b fcmp_b fdres vdd 0 hauvra_stage1
xlf ld1 ld2 ldres_b lq lqb vdd 0 hauvra_latch

*---- Probe
* the compares save the seven nodes they measure (save in the control section); OP and noise save all

*---- Control
.control
set num_threads=1
* Results pass between analyses as variables, cleared for each code: a measure that fails sets nothing, and using
* what it did not set is an ngspice error, which voids the run; no figure is printed from an earlier value.
op
let vsup = v(vdd)
set vsup = $&vsup
let tmp = $vsup/2
set vhalf = $&tmp
let tmp = 0.99*$vsup
set vout = $&tmp
set vguess = $vhalf
set dvin = 5e-3
set flow = 1e3
foreach code 0 63 -63
  unset s1x s2x xa xb fa fb th ttr tint vtrip ddz again id1 id2 fbw vst vstack ok
  * trim bits: the extreme code is all six bits of one side
  set bp = 0
  set bn = 0
  if $code > 0
    set bn = $vsup
  end
  if $code < 0
    set bp = $vsup
  end
  alter vp5 dc = $bp
  alter vp4 dc = $bp
  alter vp3 dc = $bp
  alter vp2 dc = $bp
  alter vp1 dc = $bp
  alter vp0 dc = $bp
  alter vn5 dc = $bn
  alter vn4 dc = $bn
  alter vn3 dc = $bn
  alter vn2 dc = $bn
  alter vn1 dc = $bn
  alter vn0 dc = $bn
  * 1. the source levels the DACs leave at the release (t_rel = 1.3 ns), at zero input
  alter vdt dc = 0
  save v(s1) v(s2) v(d1) v(d2) v(dres) v(xl.out1) v(xl.out2)
  tran 1p 1.35n 0 5p
  meas tran s1r find v(s1) at=1.3n
  meas tran s2r find v(s2) at=1.3n
  set s1x = $&s1r
  set s2x = $&s2r
  * 2. first input: the one that balances the frozen stage's d currents, d held at the last trip level, found by
  *    a secant on operating points from zero and from the source-level difference
  alter vs1f dc = $s1x
  alter vs2f dc = $s2x
  alter vt1f dc = $vguess
  alter vt2f dc = $vguess
  alter is1f dc = 0
  alter is2f dc = 0
  alter rl1f = 1m
  alter rl2f = 1m
  save all
  set xa = 0
  alter vdf dc = $xa
  op
  let tmp = i(vt1f) - i(vt2f)
  set fa = $&tmp
  let tmp = $s1x - $s2x + 0.01
  set xb = $&tmp
  set it = 0
  set done = 0
  while $done = 0
    alter vdf dc = $xb
    op
    let tmp = i(vt1f) - i(vt2f)
    set fb = $&tmp
    let tmp = $xb - $fb*($xb - $xa)/($fb - $fa)
    let step = abs(tmp - $xb)
    set xa = $xb
    set fa = $fb
    set xb = $&tmp
    let it = $it + 1
    set it = $&it
    if step < 0.5e-3
      set done = 1
    end
    if $it > 8
      if $done = 0
        echo "Error: noise bench: the frozen stage has no balance within 0.5 mV after eight steps at code $code"
        set done = 1
      end
    end
  end
  set th = $xb
  * 3. compares at that input and 5 mV above it: the window from the release to the trip, the trip level, the
  *    source levels and the d difference at the trip, and the stage's gain A to that difference. A secant gives the
  *    input that leaves no d difference at the trip (the threshold at this code); when it lies over 10 mV away,
  *    the two compares run again there.
  set pass = 0
  set done = 0
  while $done = 0
    alter vdt dc = $th
    save v(s1) v(s2) v(d1) v(d2) v(dres) v(xl.out1) v(xl.out2)
    tran 1p 2.5n 0 5p
    let ocm = (v(xl.out1) + v(xl.out2))/2
    let dcm = (v(d1) + v(d2))/2
    let ddf = v(d1) - v(d2)
    meas tran trel when v(dres)=$vhalf fall=1
    meas tran ttrip when ocm=$vout fall=1 td=1.3n
    set ttr = $&ttrip
    meas tran vtr find dcm at=$ttr
    meas tran s1t find v(s1) at=$ttr
    meas tran s2t find v(s2) at=$ttr
    meas tran dd0 find ddf at=$ttr
    let tint = ttrip - trel
    set tint = $&tint
    set vtrip = $&vtr
    set s1x = $&s1t
    set s2x = $&s2t
    set ddz = $&dd0
    let tmp = $th + $dvin
    alter vdt dc = $&tmp
    tran 1p 2.5n 0 5p
    let ddf = v(d1) - v(d2)
    meas tran dd1 find ddf at=$ttr
    let again = abs(dd1 - $ddz)/$dvin
    set again = $&again
    let tmp = $th - $dvin*$ddz/(dd1 - $ddz)
    let step = abs(tmp - $th)
    set th = $&tmp
    let pass = $pass + 1
    set pass = $&pass
    if step < 2*$dvin
      set done = 1
    end
    if $pass > 2
      if $done = 0
        echo "Error: noise bench: no threshold within 10 mV after three pairs of compares at code $code"
        set done = 1
      end
    end
  end
  * 4. the frozen stage at the trip instant's source levels and that input, d held at V_trip: the pair currents
  alter vs1f dc = $s1x
  alter vs2f dc = $s2x
  alter vt1f dc = $vtrip
  alter vt2f dc = $vtrip
  alter vdf dc = $th
  save all
  op
  let id1 = i(vt1f)
  let id2 = i(vt2f)
  set id1 = $&id1
  set id2 = $&id2
  * 5. stage noise, input-referred, integrated (trapezoids on 20 points a decade) from 1 kHz to the noise
  *    bandwidth 1/(2 T_int); the density at the last point covers the rest of the band, since a decade sweep
  *    may stop short of its end
  alter is1f dc = $id1
  alter is2f dc = $id2
  alter rl1f = 10k
  alter rl2f = 10k
  let tmp = 1/(2*$tint)
  set fbw = $&tmp
  noise v(fd1,fd2) vdf dec 20 $flow $fbw
  setplot previous
  let nf = length(frequency)
  let fr = frequency
  let sd = inoise_spectrum^2
  let vst = mean((fr[1,nf-1] - fr[0,nf-2])*(sd[1,nf-1] + sd[0,nf-2])/2)*(nf-1) + sd[nf-1]*($fbw - fr[nf-1])
  set vst = $&vst
  * 6. the latch's input devices with their gates at V_trip, referred to their gates, over the same band
  alter vlc dc = $vtrip
  op
  let tmp = v(xlf.n1)
  set vstack = $&tmp
  noise v(xlf.n1,xlf.n2) vdl dec 20 $flow $fbw 1
  setplot previous
  let nf = length(frequency)
  let fr = frequency
  let gl2 = (onoise_spectrum/inoise_spectrum)^2
  let sd = (onoise.m.xlf.xm1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xlf.xm2.msky130_fd_pr__nfet_01v8^2)/gl2
  let vla = mean((fr[1,nf-1] - fr[0,nf-2])*(sd[1,nf-1] + sd[0,nf-2])/2)*(nf-1) + sd[nf-1]*($fbw - fr[nf-1])
  * 7. total, input-referred, in mV rms
  let nmv = 1e3*sqrt($vst + vla/($again^2))
  let stmv = 1e3*sqrt($vst)
  let lamv = 1e3*sqrt(vla)/$again
  let tps = 1e12*$tint
  echo "code $code: T_int $&tps ps, V_trip $vtrip V, s1 $s1x V, s2 $s2x V, threshold $th V ($pass pairs), A $again, latch stack node $vstack V, stage $&stmv mV, latch $&lamv mV, total $&nmv mV rms"
  * a window, trip level or gain that the circuit cannot give is a broken measurement, never a figure
  set ok = 1
  if $tint < 10e-12
    echo "Error: noise bench: the integration window ($tint s) is no window at code $code"
    set ok = 0
  end
  if $vtrip < 0.2
    echo "Error: noise bench: the d nodes had not risen at the trip ($vtrip V) at code $code"
    set ok = 0
  end
  if $again < 0.1
    echo "Error: noise bench: the stage gain ($again) is no gain at code $code"
    set ok = 0
  end
  if $ok = 1
    if $code = 0
      set n_mid = $&nmv
    end
    if $code > 0
      set n_pos = $&nmv
    end
    if $code < 0
      set n_neg = $&nmv
    end
  end
  set vguess = $vtrip
end
let noise_mid_mv = $n_mid
let noise_ext_mv = $n_pos
if $n_neg > $n_pos
  let noise_ext_mv = $n_neg
end
let noise_mv = noise_ext_mv
if $n_mid > noise_ext_mv
  let noise_mv = $n_mid
end
let noise_ratio = noise_ext_mv/noise_mid_mv
print noise_mv noise_mid_mv noise_ext_mv noise_ratio
.endc
.end
