# Hauvra: architecture

The project's own plan of record: blocks, ports, phases, budgets, calibration, benches and the layout plan. Cells,
benches and product code cite it as "architecture, section N". The limits are the specification's (Hauvra:
specification, kept with the sign-off's locked limits in signoff/hauvra.limits.toml); numbers marked *target* are
design margins, not limits. Findings R1 to R15 are those of the design reviews; the project's review table (Hauvra:
the project's review table) gives each finding, the run or test that answers it and its state.

## 1. Signal path

```
 inp ──1k──┐                      vip,vin                               q[6:0] (thermometer)
 inn ──1k──┤ hauvra_mux ───────────────────► 7 × hauvra_slice ─────────────────────► hauvra_cal ──► done, sat
 vcm ──────┘   ▲ cal                          ▲ rst_b shift cmp_b dres dres_b  ▲ dp/dn[5:0], hp/hn ×7
               │                              │                                │
 clk ──────────┼──────────► hauvra_phasegen ──┘                                │
               └───────────────────────────────────────────────────────────────┘ cal, trim codes
 hauvra_slice = hauvra_stage1 + hauvra_latch + hauvra_dac on s1 (dp, hp) + hauvra_dac on s2 (dn, hn)
```

Comparator i (0..6) has the target threshold t_i = (i-3)·VDD/36 on vdiff = v(vip) - v(vin), and q_i = 1 when
vdiff > t_i. There is no reference ladder: the threshold is set by the difference of the source voltages that the
two DACs leave on s1 and s2 at the start of the compare phase.

## 2. Cells and ports

Leaf cells are xschem schematics (design/xschem, each typed out from its hand-written description CELL.cell); the
two levels above them are hand-written SPICE (design/spice).

| cell | view | ports (besides vdd vss) | job |
|---|---|---|---|
| hauvra_mux | xschem | inp inn vcm cal vip vin | cal = 0: two TGs pass inp→vip, inn→vin. cal = 1: break-before-make, the pass TGs open first, then two TGs tie vip and vin to vcm (R1). |
| hauvra_phasegen | xschem | clk rst_b shift cmp_b dres dres_b | The phases of section 4 from clk, by gate delays, each edge started by the one before it read back from its driven line. |
| hauvra_stage1 | xschem | vip vin s1 s2 d1 d2 rst_b cmp_b dres | pfet_01v8_lvt input pair (R4) with its source and n-well on s1, s2 (no body effect, no switch in the source path); the compare switch is a transmission gate of lvt devices between each device's drain x and its d node, closed while cmp_b is low (cmp from an inverter inside the stage); precharge s1, s2 → vdd while rst_b is low; d1, d2 → vss while dres is high. With the switch open, x is pulled up to s by the pair's own channel, so no node floats (R9). The design notes on the stage's variants give the choice and its spread over corners (R8). |
| hauvra_latch | xschem | d1 d2 dres_b q qb | NMOS inputs on d1, d2 and a cross-coupled pair, outputs precharged high while dres_b is low; three inverters a side and a NOR SR latch hold q through reset. |
| hauvra_dac | xschem | s b[5:0] h shift rst_b | 63 units in binary groups, a half step (two units in series) and Cfix units on the top plate s. Bottom plates sit at vdd until shift; then NAND(shift, b_k) pulls group k to vss. Step-down only, never above vdd. |
| hauvra_slice | SPICE | vip vin rst_b shift cmp_b dres dres_b dp[5:0] dn[5:0] hp hn q qb | stage1 + latch + dac(s1; dp, hp) + dac(s2; dn, hn). |
| hauvra_quantizer | SPICE | inp inn vcm clk cal, per comparator dp, dn, hp, hn, q | mux + phasegen + 7 slices. |
| hauvra_cal | SystemVerilog | clk rst_n q[6:0] → cal dp/dn[6:0][5:0] hp/hn[6:0] done sat[6:0] | Start-up calibration (section 7), then the fixed trims. |

**Trim code.** c lies in [-63, 63] (sign and six bits) and is one-sided: c > 0 sets dn = c and dp = 0 (s2 steps down,
the vin side weakens, the threshold rises); c < 0 sets dp = |c|; c = 0 shifts nothing. The threshold is about
th0 + c·step. A common-mode-invariant code (dp + dn constant) would halve either the resolution or the range with
6-bit DACs, so it cannot give ±250 mV in steps of 6 mV or less; the price of the one-sided code is a lower source
common mode at the extreme codes, hence more delay and noise there (the two stretch rows).

## 3. Threshold budget (ratiometric)
- **Step.** The input-referred trim step is VDD/360 at typical, 5.00 mV at 1.8 V: ±20 % of room inside
  [250/63 = 3.97, 6.00] mV, and round nominal codes n_i = 10·(i-3) = 0, ±10, ±20, ±30. Range at ±63: ±315 mV.
- **DAC.** The source shift is ΔVs = VDD·Csel/Ctot (bottom plates going vdd → vss), and the threshold shift is
  k·ΔVs, k the input-referred shift per volt of source shift. The DAC's shift is exactly ratiometric; the stage
  must make k ratiometric too: **the normalised step (step/VDD) holds within ±1.5 % of typical at all four
  corners**, on the schematic and again extracted (R8). Ctot/Cu = 360·k is set at typical, and set again after
  extraction.
- **Unit.** Cu is a 1.0 × 1.0 um cap_mim_m3_1: 1.98 / 2.65 / 3.46 fF at cap low / typical / high (R3). Cfix is the
  same unit, so the ratio tracks those corners. What does not track (switch junctions, the pair's capacitance on
  s, wiring to the substrate) stays small: the drawn array's wiring to the substrate was measured on an extracted
  two-row tile (section 10) before the slice was drawn; the sign-off simulates the drawn slice, extracted.
- **Error at the 12 mV limit (target ≤ 10.5 mV at every corner):**
  - trim quantisation: ±step/2, 2.6 mV at 1.89 V, with the half step of section 7 (R12);
  - gain error at n = ±30 (157 mV at 1.89 V): at most ±1.5 %, 2.4 mV;
  - code-dependent latch offset ≤ 0.5 mV (latch inputs sized for σ ≤ 4 mV, R3);
  - majority-vote misses with σn ≤ 1 mV: 1 mV; memory between cycles (row `memory`, 0.5 mV): 0.5 mV; kick, with
    integration started after it has settled (R2): 0.5 mV.
- **Offset.** The pair is sized for matching, σ(offset) ≤ 15 mV, so that 3.5σ + 157 mV < 250 mV.
- **Overdrive.** The worst case is ss_cold at code ±63: the source near 1.41 V, the gate near 0.23 V; |Vt| of
  pfet_01v8_lvt (about 0.63 V there) leaves about 0.5 V of overdrive, where the standard pfet_01v8 would be nearly
  off (R4).

## 4. Timing at 100 MS/s (10 ns)
| phase edge | when | what must hold |
|---|---|---|
| cmp_b high, dres high | clk rise | the pair stops conducting; d1, d2 reset; latch precharged; the SR latch keeps q |
| shift low | + ≥ 150 ps | bottom plates return to vdd, which lifts s back by ΔVs; only the droop is left |
| rst_b low (precharge) | + ≥ 150 ps more | s1, s2 (and each half step's middle plate) reach vdd within 0.1 mV before clk falls |
| rst_b high | clk fall | precharge off before any bottom plate moves |
| shift high | + ≥ 150 ps | the DACs step down; s settles before the pair conducts |
| cmp_b low | + ≥ 0.3 ns (0.30 at ff_cold, 0.49 at ss_cold, extracted slices) | the pair conducts into the grounded d nodes; the input kick of seven pairs settles (R2) |
| dres low (integration) | + ≥ 0.4 ns (0.45 at ff_cold, 0.72 at ss_cold) | d1, d2 rise and the latch decides: ≤ 3 ns (target ≤ 2) at 1 mV, code ±63, worst corner |
| sample | next clk rise | hauvra_cal samples q; new trim bits settle while shift is low |

Decision delay is measured from dres crossing vdd/2 at the slice to the later of q and the latch differential
crossing vdd/2, with the opposite decision forced in the cycle before (R7). The slack at the whole quantizer,
`timing_slack_ns` = 5 ns - t(clk fall → dres at a slice) - delay - the setup of the flip-flop that captures q
(sky130_fd_sc_hd__dfrtp_1 from the slow Liberty at which the logic's flow times it, at the flow's slews: 0.344 ns;
R15), must be ≥ 0.3 ns.

## 5. Power budget at typical, 100 MS/s (limit 550 uA, target ≤ 450 uA)
| part | uA | basis |
|---|---|---|
| 14 source DACs | 65 | Σ Ctot·ΔVs·(1 - ΔVs/VDD)·f, about 0.5 V of shifts summed, 1.1-1.3 pF |
| 7 first stages | 50 | the d nodes charge to about the source level, ≈ 30 fF × 1.5 V × 14 |
| pre-conduction before integration (R2) | 50 | ≈ 0.5 ns × ≈ 90 uA a side × 14 |
| 7 latches + SR | 40 | internal nodes precharged and discharged each cycle |
| phase generator and phase wiring | 230 | at most 1.25 pF switched a cycle |
| mux, leakage | 10 | static |

Measured from a transient (the quantizer bench), never an operating point; the calibration logic is outside it.

## 6. Noise and delay
- **Noise** (limit 1.5 mV rms, target ≤ 1.0) is estimated at c = 0 and c = ±63: .noise on the first stage frozen at
  its integration operating point, referred to the input and integrated over 1/(2·T_int), plus the latch's noise
  over the stage's gain. An estimate, and labelled so (ngspice has no periodic noise analysis).
- **Delay** (limit 3 ns, target ≤ 2) is worst at the slow corners with code ±63, where the source common mode is
  about 0.3 V lower. It is specified at 1 mV of overdrive: closer to the threshold every latch is slower, and a
  decision that has not reached q by the sampling edge is the circuit's own (the logic samples whatever q holds).
  A threshold bisection that meets one checks 1 mV either side after the opposite answer and ends there.

## 7. Calibration (hauvra_cal)
When rst_n rises, cal goes to 1 and vip, vin are tied to vcm. Seven steps of five decisions and a majority each,
for all seven comparators at once:
- Step 1 decides the sign at c = 0, with no half step. q = 1 means the threshold is below zero: the trim is
  positive.
- Steps 2-7 try magnitude bits 5..0, keeping a bit while q keeps the step-1 answer, with the half step held
  against the trim's direction (a positive trim holds hp, a negative one hn; R12). The search then ends on the
  last code whose threshold lies below +step/2 (above -step/2), so |th(c_off)| ≤ step/2 once the half step is
  released.
- Then c_i = c_off_i + n_i, saturated to [-63, 63], sat_i flags a clip, the half steps are released, cal = 0 and
  done = 1, 45 cycles after the first clock rise that follows the release of reset (0.45 us at 100 MS/s).

q captured first (R15). The q of cycle m is captured in one plain flip-flop at the clock rise that starts cycle
m+1, and the votes are counted from that flip-flop a cycle later, so that no logic sits between a late q and the
trim registers. A trial loaded at one edge is decided in the five cycles that start there, and the next trial is
loaded with the fifth vote, six edges later: a step takes six cycles (the decision of its sixth cycle, at the same
trial, is not counted). Two reset-synchroniser cycles, in which vip and vin settle on vcm, seven steps of six
cycles and one to add the nominal codes make the 45 (the cycle accounting is in rtl/hauvra_cal.sv's header). A
new trim reaches the DACs while clk is still high (1 ns after the rise in the co-simulation), before shift rises
in the compare half that decides it.

The Python trim search (the `trim` bench) follows the same algorithm step for step, one transistor decision a step,
since devices are silent in transient and five votes would be identical (R5); the RTL and its bench keep all five.

## 8. Model
Per comparator and corner (hauvra/model.py): th_i(c) = th0_i + sgn(c)·(k±·ΔVs(|c|) + k2±·ΔVs(|c|)²), a k and k2 a
side (R6); with both DACs shifted (a half step held during the search) th = th0 + g+(ΔVs2) - g-(ΔVs1), g±(v) = k±·v +
k2±·v². ΔVs(|c|) is the sum of the shifts of the set bits. The decision q = [vdiff(t_s + t_ap(c)) + n > th_i(c)],
n ~ N(0, σn(c)); the delay t0(c) + τ·ln(V1/|vod|), V1 = 1 mV; a decision with t_ap + delay past the half period
leaves q at the last cycle's answer, as the SR latch does. σn, t_ap and t0 are straight in |c| between code 0 and
±63.

Its parameters come from the model bench's own block runs on the extracted slice, never from the codes it is
judged on (R14, benches/model.py): ΔVs of each bit and half step read on s1 and s2 of the slice where integration
starts (dres falling); th0, k±, k2± from bisections at 0, ±32 and ±63; t_ap (clock fall to dres), t0 and τ from the
delay at 1, 10 and 50 mV at code 0 and at 1 mV at +63; σn from the noise deck's method. The plan read ΔVs before
cmp_b falls, but on the drawn slice shift rises over about 0.3 ns and s is still falling there (50 to 80 % of the
shift, a different share for each bit); where integration starts the plates have settled, and the pair's own
draw on s since cmp_b fell takes a share of the reading that grows smoothly with it, which k and k2 take up (k ≈
1.16 against these readings, where the schematic's design k is 0.99 against the settled shift). Agreement is judged
at -48, -16, +16, +48. The quantizer of seven such comparators is calibrated with five noisy votes a step (the
search of section 7), then converts a coherent full-scale sine, 2039 cycles in 4096 samples (49.8 MHz at 100 MS/s).
An ideal 3-bit quantizer gives 19.52 dB there: 6.02·3 + 1.76 = 19.8 dB takes the error as uniform, which it is not
on 8 levels. 64 to 71 clock cycles of the whole quantizer a run.

## 9. Benches, figures and rows
| bench | kind | circuit | prints (locked figures first) |
|---|---|---|---|
| quantizer | deck, d_cosim of hauvra_cal | whole quantizer, 1 kOhm sources; a full-scale input held during calibration (R1), then a slow ramp over ±4.5 LSB | ramp_errors, idd_ua; missing_codes, bubbles, trims, transitions |
| trim | command (Python) | whole quantizer: the slice under test with the six others active at their nominal codes, the real phase generator and mux (R2) | error_mv, uncal_error_mv, residual_steps |
| tuning | command (Python) | the same | range_mv, step_mv, delay_ns, delay_ratio, gain_error_mv, timing_slack_ns, memory_mv |
| qthresh | command (Python) | the whole quantizer with its calibrated trims | error_mv |
| noise | deck | stage + latch at the integration point | noise_mv, noise_ratio |
| cal_flow | command, no corners | hauvra_cal through the kit's stock OpenROAD flow (sky130hd), timed at the slow and fast Liberty with a 5 % derate; q's input delay is half a period + clk fall to dres + the decision delay at ±63, 1 mV, at ss_cold (R15) | violations, setup_slack_ns, hold_slack_ns |
| model | command (Python) | as trim: block runs, then the model (section 8) | sndr_db, agreement_mv; k_plus, k_minus, k2_plus, k2_minus, th0_mv, sigma_n_mv, t0_ns, tau_ns, decisions |
| step | command (Python), design runs only | as trim | norm_step_p, norm_step_m, memory_mv |
| cal_rtl | command (Python around Icarus), no corners | hauvra_cal in RTL around a behavioural comparator model: offsets, a step a side, the half step, seeded noise (two of each five decisions flipped), q at once or by the decision-delay law; and a reset test on a second instance | failures, reset_unknowns; worst_residual_uv, late_q |

The project's own rows in signoff/hauvra.toml: `quantizer_thresholds` (≤ 12 mV, R2), `gain_error` (≤ 4.5 mV, R3),
`timing_slack` (≥ 0.3 ns, R7), `memory` (≤ 0.5 mV, R9, R12), `search_residual` (≤ 0.5 step, R12). The drawn slice has
its own configuration, signoff/slice.toml (kind analog: DRC, LVS, C extraction and the row `slice_decides` on the
extracted slice alone).

Every command bench runs one ngspice session and one running transient a run: each decision is a clock cycle of the
running quantizer, with its stimuli set in the reset half before it (R5, R10). The whole `signoff run` aims at 30
minutes on 8 cores and never exceeds 60.

## 10. Layout (the slice)
One Magic Tcl script draws the slice:
- The two DACs form one array of 1 × 1 um units; each bit of dp and dn sits common-centroid about the array centre,
  in mirrored halves so that no s1 strap crosses s2's units (R3); Cfix fills the rest, inside a ring of dummies.
- Rows of one bottom plate each (one group, the half step, or Cfix a row), the rows placed common-centroid; each
  top-plate strap runs along its row over that row's own plate; one spine per half at the rows' ends; bottom-plate
  buses in met2 under their own plates (R13).
- The half step's middle plate floats while the stage integrates, so no group's plate or drop lies beside it: its
  two rows sit between Cfix rows, and its drop is innermost, beside the half step's own plate's alone (design
  notes 26).
- A two-row tile is extracted first; its capacitance per unit went into the schematic's wire loads until the slice
  was drawn. The whole-quantizer benches then simulate the slice's C-only extraction, and the drawn cells carry no
  estimated wire loads.
- The input pair is a common-centroid quad, the latch mirrored about the slice's axis; s1, s2, d1, d2 are labelled
  in the top cell. Extraction is C-only, once, at nominal.
