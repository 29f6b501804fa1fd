# Hauvra: design notes

Each design failure met while building the quantizer, with its cause and its fix. Figures in notes 1 to 14 are
from the schematic (the leaf cells' xschem netlists with estimated wire loads), at tt unless a corner is named;
notes 15 to 18 say where a figure is from the slice as drawn and extracted (C only, Magic, nominal).

## 1. The SR latch on the latch outputs gave the last answer again
- **Seen:** on one slice with ideal phases, a +1 mV input gave q = 0 right after a q = 0 decision.
- **Cause:** the NAND SR latch was driven straight from out1 and out2. Each NAND's input capacitance depends on the
  state that it holds: the gate whose output is low has its series NMOS channel formed. So the side that set the
  last decision was loaded more, fell more slowly, and lost. That is memory of a few mV.
- **Fix:** two inverters, then a NOR SR latch. Both latch outputs now see the same static load whatever q holds, and
  a 1 mV input resolves the right way in both directions.

## 2. The first phase generator was too slow and left s short of vdd
- **Seen:** the phase generator's first cut took 3.4 ns from the clk fall to the start of integration. Precharge
  began 2 ns after the clk rise, and s1 was still 10 to 12 mV under vdd when the next compare began.
- **Cause:** its delay taps were four to five L = 0.5 um inverters each. The precharge switches (3/0.15) were sized
  for a 50 mV droop, but the droop was 160 mV: the pair conducts into the grounded d nodes for the whole compare
  switch to d release gap.
- **Fix:**
  - The delay taps are now two minimum inverters (rst_b, shift) and two or three long-channel inverters (cmp_b,
    dres). The clk fall to dres time is now 1.95 ns.
  - Precharge starts 0.8 ns after the clk rise.
  - The precharge switches are 16/0.15.
  - The droop is now about 80 mV, and s reaches vdd to within 0.1 mV.

## 3. The trim step was 7.4 mV, not 5 mV
- **Seen:** with Ctot = 414 units (the first cut, for k = 1.15), thresholds at codes +-10, +-30 and +-63 came out
  at 7.44 to 7.47 mV a code. That gives +-469 mV of range and a 7.4 mV step, over the 6 mV limit.
- **Cause:** k, the input-referred shift per volt of source shift, is 1.72 and not 1.15. The body effect of the
  pfet_01v8_lvt pair, with its n-well at vdd, is larger than planned at 1.4 to 1.8 V of source.
- **Fix:**
  - Ctot = 360 k units. Cfix was set for the mean step over |c| <= 40 (architecture, section 3).
  - With 618 units, the step was 5.01 mV at +-10 and 5.06 mV at +-30 (it grows slowly with |c|), so the DAC now
    has 624 units: 63 + Cfix 561.
  - The precharge switch was checked again for the larger Ctot (2.16 pF at cap high).

## 4. A forced decision came out wrong under the trapezoidal method
- **Seen:** in the decision bench, a cycle forced with 20 mV of overdrive gave the wrong answer under ngspice's
  default integration. Under gear it gave the right one, and so did every other setting tried.
- **Cause:** the trapezoidal method rings on the stiff edges of the phase lines and of the regenerating latch.
- **Fix:** every bench that runs a transient of the quantizer uses `method=gear`.

## 5. Re-parsing the netlist for each decision
- **Seen:** a decision by `alterparam` and `reset` took about 7 s, of which about 4 s was ngspice expanding the
  netlist again (the 8,700 unit capacitors).
- **Fix:** the stimuli are PWL sources that `alter @source[pwl]` sets directly. This needs no new parse and keeps the
  mismatch sample of the run, and a decision now takes about 2 to 3 s (architecture, R5).

## 6. The noise estimate was 1.9 mV, over the 1.5 mV limit
- **Seen:** noise bench, tt: 1.93 mV at the mid code. Integration lasted about 0.12 ns, and the stage's gain at the
  latch trip was about 0.55. The latch's share of the noise was as large as the stage's.
- **Cause:**
  - The d nodes held only the latch input gates and junctions, so the latch tripped almost at once.
  - The 2/0.35 compare switch dropped 0.3 V in series with the pair. That halved its gm and added as much noise as
    the pair itself.
- **Fix:**
  - Ten cap_mim_m3_1 units on each d node (26 fF typical) stretch integration to about 0.3 ns.
  - The compare switches are 4/0.35.
  - The estimate is now 0.50 to 0.93 mV over the four corners (noise bench, schematic).
- **Cost:** the larger d-node charge lowered k from 1.72 to 1.39, so Cfix went from 561 to 437 units (note 3).

## 7. Memory between cycles at the slow corners
- **Seen:** at ss_cold, a threshold bisected with the opposite answer forced by +100 mV in the cycle before came out
  up to 3 mV away from the same threshold after a forced -100 mV cycle (comparator 3, code 1). Thresholds and
  steps at ss_cold and ss_hot jumped by several mV between neighbouring codes.
- **Cause:** two paths were found in transients of two consecutive cycles.
  - **SR latch load:** the state that the SR latch holds still loaded out1 and out2 unequally, through one inverter.
  - **ps memory:** the node between each compare switch and its input device (ps) floats while the compare switch
    is open. It decays through the pair into the grounded d node, to a level that remembers the last decision:
    15 mV apart between the sides.
- **Tried:**
  - Three inverters a side before the SR latch. In a bisection of comparator 3 at code 1, ss_cold, run outside signoff, the two forcings agreed within 0.2 mV, so it is
    kept in hauvra_latch.
  - Equalising ps1 and ps2 during reset: it made the spread larger (7.8 mV), so it was dropped.
  - Precharging ps to vdd also removed the spread, but it draws about 0.1 mA a slice through the pair into the
    reset d node for the whole reset half, so it was not kept.
- **State:** a spread of several mV is still seen at ss_cold. The signoff/pending rows of the slow corners carry
  the figures.

## 8. The trim step does not follow VDD across corners
- **Seen:** tuning bench, schematic. The step over 30 codes is 4.98 mV at tt (target VDD/360 = 5.00 mV). It is
  4.48 mV at ss_cold (target 4.75 mV) and 4.98 mV at ff_cold (target 5.25 mV). So th(c_off +- 30) - th(c_off)
  misses (i - 3) VDD/36 by 7 to 8 mV at those corners, against the 4.5 mV of the project's gain_error row.
- **Cause:** k, the input-referred shift per volt of source shift, comes mostly from the body effect of the pair
  (n-well at vdd) and from the droop during integration. Both move with process, temperature and supply, while the
  DAC's shift is exactly ratiometric. The architecture's budget (R3) assumed that k would hold over corners.
- **State:** open. The candidate fixes are two:
  - the pair's n-well on its own source (k near 1, with the well capacitance on ps);
  - a calibration of the gain as well as the offset.
  The gain_error and quantizer_thresholds rows stay pending with their figures.

## 9. The logic's co-simulation hung at the first trim change
- **Seen:** with the calibration logic wrapped as one 93-bit output vector for d_cosim (Icarus), ngspice stopped
  advancing at the first change of a trim bit.
- **Cause:** ngspice's Icarus link keeps each port in one 32-bit word, so a bit above 31 of a port is never cleared
  once it changes.
- **Fix:** the wrapper (rtl/hauvra_cal_cosim.sv) has one 9-bit input and eight outputs of 9 to 12 bits. The
  instance lists its nodes in the subcircuit's port order, MSB first.

## 10. Bench faults found on the way
- **Supply current read 0 uA:** the quantizer bench's charge meter (a 1 F capacitor) started from the operating
  point at about -1.4e11 V, so the charge of the ramp vanished in rounding. It is now 1 nF, starting at 0 V.
- **Tuning bench stopped at ss_cold and ss_hot:** at 1 mV past a bisected threshold, the comparator gave the other
  answer, because of its memory of the forced cycle (note 7). The delay is now taken at the first input, in 1 mV
  steps, that gives the answer with the opposite one forced before, and the bench prints how far it went.
- **The delay measure:** ngspice's `meas ... when v(a,b)=x` is refused, so the latch differential is now first made a
  vector by `let`.

## 11. The search left up to a whole step of offset (R12)
- **Seen:** the start-up search keeps a magnitude bit while q keeps the sign step's answer, so it ends on the last
  code that has not crossed zero: th(c_off) lay anywhere in [-step, 0) for a positive trim and in [0, step) for a
  negative one, a whole step (5.25 mV at 1.89 V) of the 12 mV budget where the plan counts half of one.
- **Fix:** each DAC has a half step: two 1 x 1 um units in series on s, the bottom plate of the second driven by
  NAND(shift, h) like a group, the middle plate set to vdd by a minimum PMOS while rst_b is low (so both units
  start every cycle empty: no memory, R9). The logic (rtl/hauvra_cal.sv) holds it during the six magnitude steps,
  on the side that pushes the trial threshold back against the trim's direction, and releases it with the final
  code at done:
  - a positive trim (the sign step gave q = 1, dn active) holds hp on s1, which lowers the trial threshold by h: a
    bit is kept while th(c) - h < 0, so the search ends with th(c_off) in [h - step, h);
  - a negative trim holds hn on s2, which raises it: a bit is kept while th(c) + h >= 0, and th(c_off) lies in
    [-h, step - h).
  With h = step/2 both are [-step/2, step/2). The other way round (hn for a positive trim) the search would end
  in [-3 step/2, -step/2), worse than no half step. tests/test_trimsearch.py sweeps offsets over -63.5..63.5 steps
  in 1/40 of a step on an ideal comparator: within +-0.5 step with the half step, up to a whole step without it
  (the search as it was) and 1.5 steps with it the wrong way round. The logic's bench (then tests/hauvra_cal_tb.sv,
  now benches/cal_rtl_tb.sv) checks the side in every cycle, the release at done, and the residual of the logic's
  result.
- **Size on transistors** (a scratch design run outside the project's benches, tt, comparator 3 in the whole
  quantizer, thresholds bisected to 0.05 mV): the half step is 2.28 mV on s1 and 2.33 mV on s2 against 4.99 and
  5.03 mV for one code, 0.457 and 0.463 of a step. Two units in series give Cu^2 / (2 Cu + Cp), and the middle
  plate's Cp (the PMOS's junction and the first unit's met3 bottom plate to substrate, estimated at 0.25 fF) takes
  it under 0.5 Cu. The residual then lies in about [-0.54, 0.46) of a step, 0.2 mV more than +-step/2 at its worst
  end. A half step nearer 0.5 would need a smaller Cp at the middle plate.
- **Runs, tt, schematic** (`signoff sim signoff/hauvra.toml quantizer|trim --corner tt`):
  - no mismatch: quantizer bench ramp_errors 0, idd_ua 480.2, half_held 0; trim bench c_off 0, residual_mv -0.05
    (residual_steps 0.01), error_mv 1.4.
  - quantizer bench, 3 mismatch samples (row ramp_tt): ramp_errors 0 in each, idd_ua 478.2 to 486.9, half_held 0.
  - for comparison, the trim bench of the project before the half step (a scratch copy of the parent commit), tt,
    8 samples: th(c_off) -2.45 to +4.55 mV (0.91 of a step in sample 1), error_mv 1.2 to 6.3. The samples are not
    the same draws as above, because the half step's devices shift the sequence of mismatch draws.
  - trim bench, 8 mismatch samples: c_off -7 to +1, residual_mv -2.55 to +2.35, residual_steps 0.07 to 0.51
    (0.51 in sample 6: c_off -6, a negative trim, -2.55 mV, 0.2 mV beyond the -2.33 mV that the half step's
    size allows; the search decides with the inputs tied by the mux and the bisection through the pass gates, so
    the two see slightly different kick and memory), error_mv 1.85 to 6.2.

- **Later fix:** the second unit is drawn 1.2 x 1 um, 17 % larger by the middle plate's parasitic, so that the pair
  makes half a unit: CH1 CH2 / (CH1 + CH2 + Cp) = Cu/2. Not measured on transistors on its own; the sign-off run's
  residual_steps is the README's figure.

## 12. A supply port past the 100th node of a subcircuit call was silently disconnected
- **Seen:** with the half-step bits, hauvra_quantizer had 112 ports with vdd and vss last. Every node of the
  quantizer sat near 0.08 V, the trim bench's first forced decision failed, and the quantizer bench read 0 uA and
  seven missing codes. The operating point listed a node named "{vdd}".
- **Cause:** ngspice 45 turns a node name in position 101 or later of a subcircuit call that is also the name of a
  .param (vdd here) into the expression {vdd}, which becomes a new, floating node. Small decks (a subcircuit
  with a 1 kOhm resistor from vdd to vss) showed it at 101 ports and not at 100, and not when vdd is among the first
  100, nor when the node's name is no .param.
- **Fix:** hauvra_quantizer and the logic's wrapper (hauvra_cal_ngspice) take vdd and vss right after their control
  ports, so no port past the 100th shares a name with a parameter.

## 13. The first stage redesigned for a step that follows VDD (R8) and for no memory (R9)
- **Seen:** the landed stage's normalised step (the step over 30 codes of comparator 3 in the whole quantizer over
  VDD/360; `step` bench of benches/design.toml, schematic, one run a corner) moved with the corner, and its memory
  reached 4 mV at ss_hot:

  | stage | sign | tt | ss_cold | ss_hot | ff_cold | memory mV tt/ss_cold/ss_hot/ff_cold |
  |---|---|---|---|---|---|---|
  | landed: PMOS compare switch 4/0.35 between s and the pair's source ps, pair 4/0.5, n-well at vdd | + | 0.9957 | -2.5 % | +0.9 % | not run | 0.0 / 0.7 / -4.0 / - |
  | | - | 0.9950 | -6.3 % | +5.7 % | | |

  Both signs move apart because the threshold at code 0 itself carries the memory (th(0) -2.6 mV at ss_cold,
  +3.4 mV at ss_hot).
- **Mechanisms, separated** (single-device operating points at each corner, and the step bench at corners that
  move one thing at a time):
  - the pair's drain dependence: 1 + gds/gm of pfet_01v8_lvt 4/1 is 1.015 to 1.018 with d low at every corner, but
    1.05 to 1.13 at d = 0.7 V and 1.22 to 1.49 at 0.9 V, where the latch trips; the pair's vdsat is 0.55 V at
    ss_cold and 0.76 to 0.83 V elsewhere, so the device nears triode at the decision, least at ss_cold and most
    when hot. At L = 0.5 um gds/gm is 4.3 to 5.0 % with d low and 7 to 13 % at 0.7 V;
  - the body effect with the n-well at vdd: gmbs/gm 0.10 (ff) to 0.145 (ss) at L = 0.5 um;
  - the source switch's drop: the landed 4/0.35 adds 12 to 16 % to k and moves with the corner; 16/0.35 adds 1.1
    to 1.5 %;
  - capacitance on s that does not follow the MIM corners (the pair's gate while it sits on s, junctions, the
    array's wiring): 3.2 % of Ctot at tt for the stage alone, 2.4 % at cap high, 4.3 % at cap low;
  - the chosen stage (below) at corners that move one thing from tt: cap low -1.7 %, -40 C -2.7 %, 1.89 V -0.3 %,
    ff devices +1.3 %; ss devices at 85 C with cap high and 1.71 V +3.0 %. Temperature (about +0.04 % a kelvin, the
    drain dependence) and the cap corner (the non-tracking share) dominate.
- **Variants**, each at the four corners (normalised step, and its spread against tt; runs of the step bench on
  copies of the project, schematic; the rows marked "fine" with a 10 ps / 40 ps or 5 ps / 20 ps time step and no
  device bypass, the others with the bench's earlier 20 ps / 100 ps and bypass, see note 14):

  | family | variant (pair; switch) | tt (+ / -) | ss_cold | ss_hot | ff_cold | memory mV | other |
  |---|---|---|---|---|---|---|---|
  | source switch, pair's n-well on ps, ps held at vss in reset | 4/1.5; 8/0.35 | 0.636 / 0.584 | -0.0 / +2.6 % | -4.8 / +6.1 % | not run | 1.0 / 0 / 0 / - | the channel formed from ps = 0 kicked vip, vin |
  | | 2/1; 8/0.35 | 0.698 / 0.755 | +2.7 / -5.1 % | +6.2 / -2.1 % | +4.8 / -2.8 % | 0.5 / 0.2 / 0 / -3.3 | latch kickback: decisions not monotonic near the threshold |
  | | 4/1; 8/0.35 | 0.685 / 0.700 | +2.9 / -10.3 % | -0.3 / +10.3 % | not run | 0 | |
  | | 4/0.5; 16/0.35 | 0.784 / 0.783 | -3.7 / -5.3 % | +1.7 / +1.8 % | -4.7 / -4.5 % | 0 at all four | |
  | | 6/0.75; 16/0.35 | 0.689 / 0.688 | +1.3 / +0.7 % | +3.2 / +3.4 % | -4.0 / -3.6 % | 0.1 / 0.3 / 0 / 0 | 723 uA at tt (limit 550): ps recharged from vss each compare |
  | | 8/1; 16/0.35 | 0.549 / 0.550 | +0.4 / -5.7 % | 0.0 / 0.0 % | -0.4 / -0.4 % | 0 | k = 0.76; the tuning bench could not run at ss_cold; 717 to 721 uA |
  | | 1.4/1.5 | 0.750 / 0.709 | no decision | not run | not run | 1.1 at tt | latch too slow |
  | pair's source and n-well on s, compare switch on the drain side | 2/1; nfet 1/0.15 | not run | no response | not run | 0.760 / 0.724 | | nfet switch cuts off once d passes 0.7 V at ss_cold |
  | | 2/1; TG of standard devices | 0.704 / 0.870 | +18.8 / -3.9 % | not run | not run | 0 / 0.6 | dead band |
  | | 2/1; lvt TG (n 1/0.15, p 2/0.35) | 0.734 / 0.804 | +1.3 / -9.9 % | +1.9 / -5.1 % | +17.5 / -14.1 % | 4.1 / 0.4 / 0 / 0.2 | erratic decisions near the threshold |
  | | 2/2; lvt TG | not run | no response | stale q | not run | | |
  | | **4/1; lvt TG (n 2/0.15, p 4/0.35)**, fine | 0.7130 / 0.7123 | -0.2 / +0.0 % | +3.0 % | -4.3 % | 0 / 0 / 0 / 0 | chosen; 0.75 mV noise, 499.5 uA, delay 1.53 ns at ss_cold |
  | | same, latch inputs nfet_01v8_lvt, fine | 0.692 | no decision | +3.5 % | -5.2 % | 0 | third attempt at the spread: worse |
  | | 8/1; nfet 2/0.15 (the review's row, again) | | +0.2 % | +5.2 % | | | the nfet's drop at ss_hot (0.37 V) and vdsat 0.74 V: 1 + gds/gm 1.139 against 1.078 at tt |

- **Chosen:** the pair's source and n-well on s (no body effect, no switch in the source path), pfet_01v8_lvt 4/1 in
  two fingers (W L = 4 um2: sigma about 7.7 mV), and a transmission gate of lvt devices between its drain x and d
  as the compare switch, gated by cmp_b and by cmp from an inverter inside the stage. With the switch open, x is
  pulled up to s by the pair's own channel, so no node of the stage floats: memory 0.0 mV at all four corners in
  the step bench. k = 0.99 at tt, so the DAC was set again to 343 units (63 + Cfix 280), with the array tile's
  wiring as wire loads (make tile).
- **State:** the normalised step holds at ss_cold (-0.2 %) but not at ss_hot (+3.0 %) or ff_cold (-4.3 %), against
  +-1.5 %: three families and the latch variant were tried, each recorded above; none holds at all four corners.
  The rest is the pair near triode at the latch's trip (temperature) and the stage's non-tracking share of s (the
  cap corner). What would attack both, not tried here: a latch that trips at a lower d (a lower-threshold latch
  input failed to decide at ss_cold), or a cascode held at a fixed drop below s, so that the pair stays saturated
  up to the trip. The rows gain_error, quantizer_thresholds and threshold_error carry the result at the corners.

## 14. Decisions near the threshold moved with the solver's settings
- **Seen:** in the step bench, the same stage gave th(0) = +1.15 mV at tt and -8.45 mV at ss_cold with ngspice's
  device bypass and a 20 ps / 100 ps time step, against -0.05 and +0.05 mV (the circuit is mirror-symmetric at
  code 0, so 0 is the answer) with 5 ps / 20 ps and no bypass; bypass alone moved the step over 30 codes by 1.3 %
  at tt, and one variant's th(0) by 27 mV at ff_cold. The memory figure moved with it (0.9 mV against 0.0).
- **Cause:** bypass skips re-evaluating a device whose terminals moved less than a tolerance, and a 100 ps step
  spans much of the 0.3 ns integration: both blur the few-millivolt imbalance that the latch amplifies.
- **Fix:** the decision bench (hauvra/qbench.py) runs with a 10 ps / 40 ps step and no bypass. At ff_cold its
  thresholds agree with 5 ps / 20 ps within 0.4 mV (th(+-30) 107.6 against 107.2 mV, th(0) 0.05 mV both) at 0.66
  of that run's time and 1.2 times the old settings' (195 s, 295 s and 162 s for the same 58 decisions).

## 15. The drawn slice decided too late at ss_cold
- **Seen:** with the slice as drawn and extracted (C only, `signoff extract signoff/slice.toml`) in the whole
  quantizer, the step bench ran at tt (normalised step 1.016 with Cfix 280, th(0) +1.65 mV from the layout's own
  asymmetry, memory -0.1 mV) but stopped at ss_cold in its first decision: q was still low when the clock sampled
  it, though the latch had decided 1. A two-cycle transient at ss_cold (+20 mV in the second cycle) read the clock
  fall to dres at 2.8 ns, the latch deciding 1.4 ns after dres, and set reaching the SR latch 0.7 ns after that: the
  whole half period.
- **Cause:** the drawn slice's wiring against the schematic's estimates: the latch's outputs 25 fF each (1 fF
  estimated), q and qb 34 fF (5 fF), d1 and d2 23 fF beyond their MIM units (2 fF), and on the phase lines 70 fF
  (shift) and 40 fF (rst_b) a slice. The transistors sit in one 380 um row with two routing channels, so the latch's
  internal nets and the phase lines run long. At tt the clock fall to dres had grown from 1.95 ns to 3.07 ns.
- **Fix, first part (kept):** the phase generator's rst_b and shift drivers upsized (14/7 and 20/10 from 5/2.5 and
  8/4, with their buffers), its delay taps shortened (L = 0.35 and 0.25 um from 0.5 and 0.35), and the SR latch at
  twice the minimum: on the extracted slices at tt the clock fall to dres went from 3.07 to 2.16 ns and q rose 1.8 ns
  after dres at +20 mV; at ss_cold the clock fall to dres is still 2.8 ns.
- **Fix, second part (kept):** the slice redrawn in four short rows of devices (the stage with the input quad on the
  axis, the latch's core, the SR latch, the DAC drivers), each symmetric about the axis with its own two channels:
  out1/out2 8.4 / 8.7 fF, q/qb 7.5 / 7.7 fF, d1/d2 16.1 fF, shift 19 fF, rst_b 23 fF, dres_b 6.7 fF; 31,600 um2
  against 45,500. Matching sets the drawing: with out1 0.5 fF heavier than out2 (dres_b beside one output only)
  every compare gave q = 1, and 0.75 fF more from cmp into x2 than x1 failed the slice at ss_hot.
- **State:** in the whole quantizer the redrawn extracted slice read a normalised step of 1.0003 at tt (Cfix 280
  needs no new setting: the step at tt is 5.00 mV extracted against 5.08 mV on the first drawing), memory 0.0 mV,
  th(0) -0.45 mV; at ss_cold the step bench still stopped, at its eighth decision, on a q late for the sampling edge
  within a fraction of a millivolt of the threshold: note 16.

## 16. Close to the threshold the extracted slice decided after the sampling edge at ss_cold
- **Seen:** the step bench on the extracted slice at ss_cold stopped at its eighth decision, 0.05 mV from th(0):
  the latch had decided 1 and q was still at 0.13 V when the clock sampled it. One slice probed at 5 mV (two-cycle
  transients on the extracted netlist): clk fall to rst_b 0.60 ns, shift 1.14, cmp_b 1.73, dres 2.49, the latch
  differential through vdd/2 at 3.61 (1.12 ns after dres), q at 4.27 ns: 0.73 ns before the sampling edge, at 5 mV.
- **Cause:** two. The drawn wiring on each d node (16 fF) came on top of its ten MIM units, so d rose more slowly
  toward the latch's trip. And every latch is late close enough to its threshold: a bisection to 0.1 mV asks
  decisions within microvolts of it now and then, and the bench refused every decision that had not reached q.
  The specification times the comparator at 1 mV of overdrive (decision_delay, and timing_slack), not closer.
- **Fix, circuit:** five MIM units a d node, so that the wiring takes the place of the other five (dres to the latch
  0.90 ns at 5 mV, from 1.12); the phase generator's rst_b NAND reads the clk pin itself instead of through two
  inverters, which moves every later phase 0.18 ns earlier (clk fall to dres 2.31 ns; q at 4.09 ns at 2.7 mV of
  overdrive, from 4.27). The tuning bench then read timing_slack 0.253 ns at ss_cold (row: 0.3), with decision_delay
  2.14 ns at code +63 (`signoff sim signoff/hauvra.toml tuning --corner ss_cold`, extracted). So the delay taps of
  shift went from L = 0.35 to 0.25 um and the cmp_b and dres drivers (with their buffers and NAND) doubled: clk
  fall to dres 2.16 ns at ss_cold and 1.31 ns at ff_cold, where shift to cmp_b is now 0.30 ns and cmp_b to dres
  0.45 ns (the kick's 0.4 ns kept). The schematics lose their estimated wire loads (the slice is simulated as
  extracted); the noise bench, which needs the cells apart, adds the extracted wiring on d and s itself. A 6 um
  two-finger NMOS at cmp_b stopped ngspice at ff_cold (the kit's bin gives a negative mobility at -40 C): one
  finger.
- **Fix, bench:** a measured decision that had not reached q by the sampling edge (latch outputs not half the supply
  apart, or apart with q still on the last cycle's answer, or q pulsed with the answer unchanged) is late. A
  bisection that meets one decides 1 mV below and 1 mV above it, each after a cycle forced to the other answer as the
  delay is measured (R7), and ends on the late input if both answer cleanly; otherwise it fails. The start-up search
  takes a late q as the logic samples it. Each bench prints `unresolved`, the count of late decisions.

## 17. The DAC's carries move with the corner on the drawn slice (noticed, then explained by note 18)
- **Seen:** the carry bench (benches/carry.py, thresholds to 0.1 mV) on the extracted slice, commit c626d7e:

  | corner | norm_step (+ / -) | step 15\|16 (+ / -) mV | step 31\|32 (+ / -) mV |
  |---|---|---|---|
  | tt | 1.0078 / 1.0075 | 4.34 / 4.44 | 0.94 / 1.04 |
  | ss_cold | 1.0082 / 1.0065 | 1.99 / 1.98 | 0.99 / 1.03 |
  | ss_hot | 1.0496 / 1.0507 | 5.59 / 5.69 | 2.29 / 2.29 |
  | ff_cold | 0.9319 / 0.9316 | 3.29 / 3.29 | 0.59 / 0.59 |

  The design step is VDD/360 (4.75 to 5.25 mV). Group 5 acts 0.4 to 0.9 of a unit light against groups 0 to 4 at
  every corner, and group 4 from 0.6 of a unit light (ss_cold) to 0.15 heavy (ss_hot). The schematic with the
  tile's wire loads read 3.06 and 3.86 mV at tt.
- **Cause:** bottom plates still settling while the stage integrates (note 18).
- **Then:** the phase generator's faster taps (note 16) gave the plates 0.15 ns less before integration, and the
  in-tree sign-off run of this change read carry_step 7.02 mV at ss_hot (5.17 at tt, 3.87 at ff_cold, 2.47 at
  ss_cold) and normalised steps of 1.033 (tt), 1.026 (ss_cold), 1.056 (ss_hot), 0.965 (ff_cold).
- **State:** carry_step and tuning_step fail (signoff/pending); the cause was found afterwards (note 18).
  The normalised step itself moved with the drawing: ff_cold read -7.5 % against tt on the extracted slice at
  commit c626d7e, where the schematic read -4.3 % (design notes 13).

## 18. On the drawn slice the first trim codes step 10 to 20 % more than the design step (mended)
- **Seen:** thresholds of comparator 3 in the whole quantizer at ss_cold on the extracted slice, bisected to 0.1 mV
  (a script on the signoff run folder's netlists, design runs outside the sign-off), per code (th(c) - th(0)) / c
  against the design step of 4.75 mV:

  | netlist | th(0) mV | c = 1 | c = 4 | c = 8 | c = 16 | c = 32 |
  |---|---|---|---|---|---|---|
  | A: extracted slice as drawn | -1.88 | 5.86 | 5.45 | 5.14 | 5.14 | 4.74 |
  | B: A without any wiring capacitance | -0.03 | 4.91 | 4.90 | 4.93 | 4.85 | 4.82 |
  | C: A without the couplings among the DAC's own nets | -1.93 | 4.81 | 4.85 | 4.83 | 4.72 | 4.67 |
  | D: A without the couplings to s1 and s2 | 0.67 | 5.91 | 5.65 | 5.34 | 5.14 | 4.90 |
  | E: A without the couplings to the half step's middle plate | -1.88 | 5.71 | 5.45 | 5.14 | 5.14 | 4.75 |
  | F: A without the couplings between bottom plates | -1.93 | 5.06 | 4.95 | 4.88 | 4.73 | 4.67 |
  | G: the bottom-plate drops 2.4 um apart (0.9 drawn) | -1.88 | 5.61 | 5.25 | 5.14 | 4.83 | 4.72 |
  | H: G with every NAND device of the DACs three times wider | -1.93 | 4.76 | 4.70 | 4.69 | 4.68 | |
  | H1: G with the b-gated devices alone three times wider | -1.93 | 4.81 | 4.80 | 4.72 | | |
  | H2: G with the shift-gated devices alone three times wider | -1.93 | 5.31 | 5.22 | 5.14 | 4.83 | |

- **Cause:** the met3 drops of the bottom plates run side by side over the array's height 0.56 um apart, so
  neighbouring plates couple 8 to 12 fF (bot4-bot5 11.9 fF, bot0-bot1 8.2 fF, bot0-hb 6.9 fF). When a group's plate
  falls, its idle neighbours are kicked down and climb back through their NAND's b-gated PMOS, 0.42 um wide in
  groups 0 to 3; they are still below vdd while the stage integrates, so a small code shifts s by more than its
  units. The schematic, with its wire loads to ground, cannot show it. It is also the cause of the short carries of
  note 17.
- **Fix (taken):** the b-gated devices of each NAND three times wider (H1: linear within 0.1 mV a code), and the
  drops 2.4 um apart (G). Their gates move only when the trim changes, so the shift line and the supply current do
  not grow. On the slice so drawn and extracted (`signoff sim signoff/hauvra.toml tuning --corner tt`, design run
  of this change): step_mv 7.00 -> 5.43 mV (the largest step is now 1|2), gain_error 5.00 -> 0.32 mV, range
  316.3 mV; the carry bench: carry_step 5.17 -> 3.81 mV at tt and 7.02 -> 4.91 mV at ss_hot. The major carries now
  step short (31|32 3.0 mV at tt): group 5 weighs about 1 % less than groups 0 to 4 and one unit, a difference in
  the wiring each group carries; a short step passes the rows, which bound the largest step.

## 19. The bench's cost a cycle: KLU
- **Seen:** the whole sign-off took 73 min on a clean clone (R10 allows 60), almost all of it transient cycles of
  the whole quantizer (about 4,800), each 3 to 4 s of one core.
- **Tried:** the same seven bisections (codes 0, +-63, -16, 1 to 0.05 mV, and the memory pair at code 0) on the
  extracted quantizer at tt with ngspice's own sparse solver and with KLU (`.options klu`), side by side on a loaded
  machine: the same thresholds to 0.001 mV; 158 s against 182 s.
- **Taken:** KLU in the decision deck (hauvra/qbench.py) and in the quantizer deck. The noise deck keeps the default
  solver (KLU breaks `.noise`).

## 20. The drawn slice's wiring draws 330 uA of the quantizer's 808 uA (found; the layout's next step)
- **Seen:** supply_current 807.9 uA at tt on the extracted slice (the in-tree `signoff run signoff/hauvra.toml` of the
  circuits of commit 43157e6) against the 550 uA limit; the drops 2.4 um apart of note 18 gave 805.6 uA (`signoff sim
  signoff/hauvra.toml quantizer --corner tt --samples 0`, this change): no help, since the longer routes add
  capacitance to ground what they take from the neighbours.
- **Split** (design runs outside the sign-off: the whole quantizer at tt, fixed codes 10 (i - 3), input held at
  +25 mV, mean over 10 cycles, the extracted netlist with groups of its wiring capacitors removed one after
  another): 810.3 uA as drawn, 477.6 uA with no wiring capacitance at all, so the wiring costs 332.7 uA:
  | wiring of | uA | why it is large |
  |---|---|---|
  | DAC bottom plates, x nodes | 108 | each plate's met3 drop runs 100 to 115 um down past the stage and latch rows to the 200 um wide driver row, then up to 60 um of met2 in its channel: 36 to 50 fF a plate against 3 fF of plate; an active plate swings 1.8 V and kicks its idle neighbours |
  | phase lines rst_b, shift, cmp_b, dres | 105 | rst_b reaches the driver row only for the half step's 0.42 um middle-plate PMOS; 62 fF a slice against 42 fF of gates |
  | latch and SR chain | 53 | the input NMOS outermost and the cross-coupled one at the axis, so n1, n2 cross the half row; set0, clr0 cross rows |
  | d1, d2 and the pair's drains | 45 | 16 fF of it is integration capacitance by design (note 16) |
  | the stage's cmp inverter output | 16 | the inverter split across the input quad |
  | s1, s2 | 6 | they swing 0.2 to 0.3 V |
- No DC path: between edges the slices draw under 2 uA each.
- **Next (not drawn here):** the NAND drivers as compact cells in a column beside each array half's outer end, so that
  no drop crosses the transistor rows; the middle-plate PMOS out of the driver row; one inverter beside each
  transmission gate; the latch's stacks merged. With the wiring so scaled in the netlist the sum reads about 669 uA,
  still over 550: the phase generator's drivers, upsized for this wiring (notes 15, 16), come down with it.

## 21. The half step was a third of a step on the drawn slice (mended)
- **Seen:** search_residual up to 1.08 step (ss_hot sample 3), 0.91 at tt sample 3, on the drawn slice (limit 0.5),
  against 0.51 on the schematic (note 11). Comparator 3 at tt, its threshold at code 0 bisected to 0.05 mV with the
  half steps held (design runs on the extracted quantizer, outside the sign-off): hp -1.55 mV, hn +1.60 mV, 0.31
  and 0.32 of the 5.0 mV step. The middle plate hm carries the wiring down to its reset PMOS in the driver row, so
  CH1's share of the pair's swing fell from the schematic's half; with the search's decisions (inputs tied by the
  mux) about 1 mV from the bisection's (inputs through the pass gates), a negative trim then stopped one code short
  (sample 3: c_off -1 where th(-2) + h >= 0 asks -2).
- **Fix:** CH1, the unit on s, drawn wider (the second unit and the dummies of its row move out with it): 1.8 um
  gave 0.45 and 0.46 of a step, 2.1 um gives -2.50 and +2.55 mV, 0.50 and 0.51 (same runs). The layout fault
  fault_layout (the second unit drawn plain) follows the row's new line.
- **Still:** the residual's bound is exactly half a step, so any offset of the search's decisions against the
  bisection's moves its ends. One is measured (tt sample 7 of the sign-off's trim bench, replayed with its header
  and extracted netlist): with the half step hp held at code 8 the bisection through the pass gates gives -2.53 mV,
  so q = 1 at zero input, yet with the inputs tied by the mux (cal = 1) q was 0 in every one of eight decisions,
  after cycles at codes 16, 8, 4 and 0 and with 0 or -225 mV held on the pins. The comparator sees at least 2.5 mV
  more threshold with its inputs tied than through the pass gates in that sample, so the search stopped at c_off 7
  where 8 was due (th(7) = -4.45 mV, 0.89 step). The tie and pass gates are common to the seven comparators; their
  mismatch, and the kick of seven pairs into two different impedances, are the suspects, not measured apart.

## 22. The first compare after a code change was late at ss_cold (mended)
- **Seen:** the tuning bench at ss_cold stopped (in-tree run of the half-step change): its first decision at code
  +30, right after the bisection at -30, at 140.66 mV, 1.8 mV above the threshold that the run before had found at
  that code (138.86 mV), had not separated the latch by the cycle's end, and the checks 1 mV either side both
  answered 1: not a threshold.
- **Cause:** each group's NAND had its shift-gated NMOS at the plate and its b-gated NMOS at vss. While a group is
  active the series node x sits at vss; when a new code turns the group off (b falls in the reset half), x is left
  at vss, cut from both ends, and at the next shift rise the shift-gated device joins it to the idle plate: 11 to 13
  fF of drawn x node against the plate's 40 to 50 fF of wiring and its units kicks the plate down, and s with it,
  in the first compare at the new code. From -30 to +30 four dp groups turn off at once. The search changes its
  code every step, so the same kick moves its decisions.
- **Fix:** the order swapped in every series pull-down (the half step's too): the b-gated NMOS at the plate, the
  shift-gated one at vss. A group turned off is cut from its plate by its own b device at once; x then only ever
  meets vss. Same devices, same widths, same placement (the layout reads the nets from the description).

## 23. Where a cycle's CPU goes, and what the sign-off's threshold benches spend
- **Seen:** the clean-clone sign-off of the drawn slice spends about 370 CPU-minutes (design review R26), almost all
  of it transient cycles of the whole quantizer with seven extracted slices, 4 to 5 s of one core each.
- **Measured** (design runs outside the sign-off: the decision deck of hauvra/qbench.py at tt with the extracted
  slice of this commit, 10 clock cycles run straight through, ngspice's `rusage`; each variant changes one thing
  in a scratch copy of the netlist, never the project's): 41 s of transient for 10 cycles, 9,700 Newton iterations
  on 2,800 accepted time points (the 40 ps largest step binds almost everywhere), 30 s of it loading the devices;
  13 s more once a run for subcircuit and parameter expansion and 5 s for parsing.
  | variant of the same 10 cycles | transient (s) | device load (s) | expansion (s) |
  |---|---|---|---|
  | as simulated | 41.1 | 29.9 | 13.3 |
  | every MIM unit taken out | 29.5 | 21.1 | 9.6 |
  | the dummy ring's units (402 a slice, both plates on vdd) taken out | 37.6 | 27.3 | 13.1 |
  | the extracted wiring capacitors taken out | 35.2 | 26.4 | 11.2 |
  | largest step 80 ps | 33.9 | | |
  | device bypass on | 46.1 | 33.1 | |
  So the 756 MOSFETs of the seven slices and the phase generator take about half of a cycle, the 7,714 MIM units a
  fifth (a third of those the dummy ring, which does nothing electrically), the extracted wiring an eighth. A longer
  step saves 18 % but moves near-threshold decisions (note 14); bypass saves nothing here. Side by side with three
  other runs a cycle costs about the same as alone (4 runs at once: 29 to 40 s for the 10 cycles).
- **The quantizer bench's cycles cost about twice the decision deck's.** In the clean-clone sign-off of the model's
  merge (README run A) its seven runs of 134 cycles took about 27 CPU-minutes each, about a third of the whole
  run. Measured on its first 20 cycles at tt (design runs, scratch copies of the run's deck, `rusage`): 163 s of
  transient with 6,214 accepted and 2,265 rejected time points; 69 s with 3,385 and 658 once the logic's
  subcircuit is replaced by fixed sources. The logic's own activity is not the cause: with its outputs left on
  dummy nodes, with its output bridges taken out, and with every input bridge but one on a static node, the count
  stays at 6,100 and 2,219. One XSPICE event instance in a deck is enough: the decision deck above with a single
  adc_bridge on vdd added goes from 2,800 and 180 to 3,993 and 1,036 time points (41 s to 101 s), and an RC test
  deck moves far less (2,362 to 2,563).
- **The cause:** ngspice's log says it: "Reducing trtol to 1 for xspice 'A' devices". Once any XSPICE instance is in
  the circuit, ngspice lowers the truncation-error tolerance trtol from 7 to 1 for the whole analysis, so every
  analog node's local error is held seven times tighter; the control variable `xtrtol` sets the value it takes
  instead. An inverter chain at tt (design run, 100 ns, largest step 40 ps, gear and KLU) takes 2,759 accepted and
  59 rejected points alone, 2,993 and 189 with a static d_source or adc_bridge added, and 2,759 and 59 again with
  the same instance and `set xtrtol=7`.
- **Mended:** the quantizer bench sets xtrtol to 7, so its analog step control is the decision benches', and it
  now steps at most 40 ps with no device bypass, as they do (note 14), where it stepped at most 100 ps with bypass.
  Its first 20 cycles at tt (design runs on scratch copies of the bench's deck, four side by side, `rusage`):
  | variant of the same 20 cycles | accepted / rejected points | transient (s) |
  |---|---|---|
  | as committed: xtrtol 7, 40 ps, no bypass | 5,592 / 364 | 111 |
  | trtol left at 1, 40 ps | 8,015 / 2,031 | 181 |
  | xtrtol 7, 100 ps | 3,412 / 720 | 97 |
  | xtrtol 7, 40 ps, bypass on | 5,592 / 364 | 109 |
  So a cycle now takes the decision deck's 280 points, and 38 % less time than with trtol at 1. The whole bench at
  tt with no mismatch (`signoff sim signoff/hauvra.toml quantizer --corner tt --samples 0`, alone on the machine):
  16.2 CPU-minutes, against 20.4 with trtol at 1, 100 ps and bypass (README run L); ramp_errors 0, the trims equal
  to the nominal codes, idd_ua 817.76 against 815.79 (the finer step).
- **Taken here:** fewer cycles a threshold where the row's limit allows it: the trim bench bisects the outer roles
  to 1.6 mV and halves on only those that can hold the worst error, to 0.8 mV (benches/trim.py).
- **Left:** the dummy ring and the layout's wiring come with the slice drawn again by hand (R20); merging the
  parallel units would need an extraction that keeps each unit's own mismatch, which the sign-off's does not offer.

## 24. q captured first in the logic (R15)
- **Seen (design review R15, by hand):** hauvra_cal took q straight through the vote count, the majority, the
  comparison with the sign and the one-sided coding into dp and dn, about four cell levels between a late q and
  the trim flip-flops; the co-simulation's logic has no delay, so no run could see the cost.
- **Change:** each q[i] goes into one plain flip-flop (q_r, asynchronous reset like every other) at the clock's
  rise, and the votes are counted from q_r a cycle later. The fifth vote of a step is then read one edge after the
  one that captured it, and the next trial waits for it: a step takes six cycles, the decision of its sixth cycle
  (at the same trial) is not counted, and done rises 45 cycles after the first clock rise that follows the release
  of reset (was 38): two settling cycles, seven steps of six, one to add the nominal codes (architecture, section
  7). No fewer cycles are possible with five votes a step and no logic before the flip-flop, since each trial
  depends on the majority of the step before.
- **What follows:** the quantizer bench's ramp starts five cycles after done as before, now at cycle 53 (done at
  cycle 48 of the run), and the run is 134 cycles long (was 127). The Python trim search (hauvra/trimsearch.py,
  hauvra/qbench.py) takes one transistor decision a step, each in the next clock cycle of the running quantizer;
  it models the comparator's decisions and not the logic's latency, so nothing in it follows the count.
- **Runs (README run L):** `signoff sim signoff/hauvra.toml cal_rtl` (RTL in Icarus): failures 0, reset_unknowns 0,
  worst_residual_uv 2500 in the centred runs (5 mV steps), late_q 297 (decisions that landed within 0.5 ns of
  their sampling edge in the delayed runs, each of which gave the instant run's c_off). `signoff sim
  signoff/hauvra.toml quantizer --corner tt --samples 0`, the extracted slice with the logic co-simulated:
  ramp_errors 0, idd_ua 815.79 (run G: 815.8), done at 481.5 ns. The planted fault fault_logic (the majority over
  four votes, tests/faults/majority_of_four.patch) on a patched copy: cal_rtl.failures 12710.
- **Then (R15):** the logic's flow (cal_flow) gave q_r a setup slack of 0.010 ns at the slow corner with q's 9.33 ns
  input delay, of which 0.33 ns went to the input buffer that the flow puts on every port; with port buffers on
  the outputs only (flow/config.mk), q meets its flip-flop at the pin and the slack is 0.245 ns (hold 0.196 ns, no
  violation; `signoff sim signoff/hauvra.toml cal_flow` of that change). The tuning bench's timing_slack takes the
  flip-flop's setup from the same slow Liberty at the SDC's slews, 0.344 ns, instead of a flat 0.3 ns.

## 25. The model's source shifts are still settling when cmp_b falls (the reading moved to the start of integration)
- **Seen:** the model bench's first run at tt read s1 and s2 of comparator 3, 50 ps before cmp_b falls, as the
  plan reads them (architecture, section 8): 4.2, 6.0, 9.8, 18.5, 55.8 and 130.0 mV for bits 0 to 5, 50 to 80 % of
  the design's 5, 10, ... 160 mV, a different share for each bit. Against such readings no k could give the
  thresholds of codes between the fitted ones.
- **Cause:** a waveform of that cycle (code +32, extracted slice in the whole quantizer, tt): shift rises over
  about 0.3 ns (11.67 to 11.95 ns) and s2 follows it down, still falling at 1.668 V when cmp_b crosses vdd/2 at
  12.14 ns, then settling while the pair draws its current into the grounded d nodes until dres falls (12.7 ns).
- **Measured** (design runs on that run's netlists, tt, one-sided codes, input +200 mV in the reading cycles and
  the cycle with no bit; thresholds bisected to 0.1 mV): the threshold above th(0) over each bit's reading of s2

  | read at | bit 0 | bit 1 | bit 2 | bit 3 | bit 4 | bit 5 |
  |---|---|---|---|---|---|---|
  | 50 ps before cmp_b falls | 1.23 | 1.77 | 2.05 | 2.18 | 1.43 | 1.21 |
  | dres falling (integration starts) | 1.151 | 1.157 | 1.160 | 1.162 | 1.170 | 1.174 |
  | 0.2 ns after dres falls | 1.224 | 1.209 | 1.205 | 1.200 | 1.226 | 1.227 |

  (thresholds above th(0) = -1.43 mV: 5.18, 10.58, 20.08, 39.78, 79.18, 157.58 mV for codes 1 to 32).
- **Taken:** the bench reads the sources where dres falls. There the plates have settled, and the pair's draw on s
  since cmp_b fell takes a share of the reading that grows smoothly with the shift (the lower a source, the less
  its device draws), which the model's k and k2 take up: k± 1.16 at tt against these readings (k = 0.99 of the
  schematic relates the threshold to the settled shift). Agreement at -48, -16, +16, +48 is 0.29 mV rms at tt and
  at most 1.11 mV at the other corners (README, runs M). A group plate that is still falling when integration
  starts is then what the model cannot follow, and is what the planted fault fault_circuit_model makes.

## 26. The trim step passed 6 mV at the outer codes with fast devices at 1.89 V and 85 C (mended)
- **Seen:** the four sign-off corners pair fast devices with -40 C only, and the tuning bench bisected only the
  carries up to 31|32. Comparator 3 of the whole quantizer with fast devices at 1.89 V and 85 C (R and C low, as at
  ff_cold), thresholds bisected to 0.1 mV, each decision one clock cycle as the tuning bench takes them (design
  runs on the extracted slice, outside the sign-off): steps -62|-61 6.35, 53|54 6.55, 61|62 6.65 and -54|-53
  6.65 mV, against 5.65 mV at 0|1 and the 6 mV limit. The carries from group 0 into group 1 (..01 to ..10) stepped
  the most: the stage's k is highest with fast devices hot and grows toward the outer codes, and there that carry
  moved the threshold about 1.1 units, where it should move one.
- **Cause:** the half step's middle plate hm floats while the stage integrates (its reset device is off from the
  clock's fall), and the half step's two rows lay beside group 1's two rows: the extraction gave hm 2.20 fF to
  group 1's plate and 0.47 fF to group 0's. A falling plate pulls hm down, and hm pulls s down through CH1, so each
  group carried an extra capacitance of about C(plate, hm) CH1 / C(hm) to s, group 1 about 0.12 of a unit.
  Separated on the same extracted netlist (design runs): with every plate-to-hm coupling tied to vdd instead, the
  four steps read 5.75, 5.75, 5.85 and 5.75 mV; with the couplings between plates tied to vdd instead (note 18's
  mechanism), -62|-61 still read 6.35 mV.
- **Fix,** in the layout alone (design/layout/hauvra_slice.tcl), in two attempts:
  1. each half-step row moved one Cfix row further out, between two Cfix rows (plates on vdd, straps on s):
     group 1 to hm 0.49 fF, group 0 0.50 fF. Steps at the crossing (design runs): -62|-61 5.75, 53|54 5.85 mV;
     the tuning bench there (`signoff sim signoff/hauvra.toml tuning --corner ff_cold --at temp=85`, bench with
     the outer carries at 0.2 mV): step_mv 6.021 mV at 57|58, memory_mv 0.60 mV at +-63. Half step at tt (th(0)
     with hp and with hn held, bisected to 0.05 mV): 0.53 and 0.53 of a step. At the four corners (in-tree
     `signoff sim ... tuning` and `... trim --corner ff_cold`): step_mv 5.375 (tt), 5.100 (ss_cold), 5.380
     (ss_hot), 5.389 mV (ff_cold); gain_error 10.23 mV at ff_cold (9.72 in run A), 4.34 mV at ss_hot (4.99);
     threshold_error at ff_cold 13.55 mV worst over the 8 samples (15.75), search_residual 0.676 step (1.095).
  2. the drops at the array's outer end reordered so that hm's is innermost, beside hb's alone, with vdd's between
     hb and the groups' drops: group 0 to hm 0.22 fF, group 1 0.27 fF, the others 0.13 to 0.28 fF. Half step at tt:
     0.51 (hp) and 0.50 (hn) of a step. At the crossing the eight top codes of each side step 5.75 to 5.95 mV
     (design runs), the mean step from 56 to 63 is 5.81 mV (+) and 5.82 mV (-), 1.11 VDD/360; the tuning bench
     there read step_mv 6.02 mV at 57|58 with its steps at 0.2 mV, memory_mv 0.10 mV.
- **The bench:** the tuning bench now bisects every carry from group 0 into group 1 past 32 as well (33|34 to
  61|62, both signs), and narrows the thresholds of the steps that can be the largest on to 0.05 mV, so that
  step_mv is known to within 0.05 mV: at 0.2 mV a step could read up to 0.2 mV off, and at the crossing the
  largest sits within that of the limit. The project's row tuning_step_ff_hot holds tuning_step at the crossing.
  On the slice of attempt 2 at the crossing (`signoff sim signoff/hauvra.toml tuning --corner ff_cold --at
  temp=85`, design run): step_mv 5.918 mV (57|58), 345 decisions, 19 thresholds narrowed; memory_mv 0.10 mV.
  The clean-clone sign-off of that slice (README run D) read the same 5.918 mV for tuning_step_ff_hot; at the four
  corners tuning_step 5.316 (tt) to 5.63 mV (ss_hot), gain_error 10.19 mV at ff_cold (9.72 before) and 4.04 mV at
  ss_hot (4.99), threshold_error 13.55 mV worst (15.75), search_residual 0.75 step worst (1.095), supply_current
  819.8 uA at tt (817.8): no pending figure worse by a tenth.
- **Left:** at the crossing the outer codes step about 1.11 VDD/360 with the weights now even, so the row's margin
  is the stage's: its k rises with temperature and toward the outer codes (R21), and the DAC cannot take that out
  without shortening the step at ff_cold, where gain_error already misses.
