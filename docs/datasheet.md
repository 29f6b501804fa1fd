# Hauvra datasheet

**3-bit, 100 MS/s flash quantizer without a reference ladder, SKY130, 1.8 V.** Seven comparators each hold their
own threshold by capacitive source-voltage shifting: two 6-bit step-down capacitor DACs set the source voltages of
a PMOS input pair, so the threshold is the difference of the two sources at the start of the compare phase
(after "Wide-tuning range programmable threshold comparator using capacitive source-voltage shifting", Electronics
Letters, 2018). A start-up calibration in SystemVerilog trims out each comparator's offset, then adds its nominal
threshold code. The IP is the coarse quantizer of a subranging ADC.

Every figure below names the run that made it and says whether it comes from the **extracted** slice (drawn in
Magic, C-only extraction at nominal, simulated in the whole quantizer with the phase generator and the mux from
their schematics), the **schematic**, the **model** (hauvra/model.py, with parameters fitted on the extracted
slice at the same corner), or the **RTL**. The runs:
- **A**: the clean-clone `.ci/run` of commit b01757d (empty HOME, 8 cores, 2026-12-26): `signoff run
  signoff/hauvra.toml` (every row at every corner, with 8 mismatch samples where the row asks for them) and
  `signoff run signoff/slice.toml` (DRC, LVS, extraction, the slice alone at four corners).
- **R**: `make records LABEL="run A"` on run A's model parameters (docs/records.md): the model's long records.

## Block diagram

```
 inp ──1k──┐                      vip,vin                               q[6:0] (thermometer)
 inn ──1k──┤ hauvra_mux ───────────────────► 7 × hauvra_slice ─────────────────────► hauvra_cal ──► done, sat
 vcm ──────┘   ▲ cal                          ▲ rst_b shift cmp_b dres dres_b  ▲ dp/dn[5:0], hp/hn ×7
               │                              │                                │
 clk ──────────┼──────────► hauvra_phasegen ──┘                                │
               └───────────────────────────────────────────────────────────────┘ cal, trim codes
 hauvra_slice = hauvra_stage1 + hauvra_latch + hauvra_dac on s1 (dp, hp) + hauvra_dac on s2 (dn, hn)
```

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| inp, inn | in | analog, 0.3 V common mode | differential input; the specification drives each through 1 kOhm |
| vcm | in | analog, 0.3 V | the level that both inputs are tied to during calibration |
| clk | in | 1.8 V logic | 100 MHz sampling clock; high is the comparators' reset half, low the compare half |
| rst_n | in | 1.8 V logic | asynchronous reset of the calibration logic; its release starts calibration |
| done | out | 1.8 V logic | 1 once the trims are final (45 clock cycles after the first rise after rst_n) |
| sat[6:0] | out | 1.8 V logic | comparator i's offset plus nominal code was clipped to +-63 |
| q[6:0] | out | 1.8 V logic | thermometer code: q_i = 1 when v(inp) - v(inn) > (i - 3)·VDD/36; the output code is their count |
| vdd, vss | supply | | 1.71 to 1.89 V |

Inside the IP, hauvra_cal drives cal (the mux: inputs tied to vcm while 1), the trim bits dp{i}[5:0], dn{i}[5:0]
and the half steps hp{i}, hn{i} of each slice; the trims change only in the reset half, right after a clock rise.

## Phases

| edge | when (after the edge before) | what happens |
|---|---|---|
| clk rises | | the compare switches open, d1 and d2 are reset, the latch precharges; the SR latch holds q; the logic captures q |
| shift falls | at least 150 ps | the DACs' bottom plates return to vdd |
| rst_b falls | at least 150 ps | s1 and s2 are precharged to vdd |
| clk falls, rst_b rises | half a period | precharge off |
| shift rises | at least 150 ps | the DACs step s1 and s2 down by their codes |
| cmp_b falls | 0.30 to 0.49 ns | the pair conducts into the grounded d nodes while the input kick of seven pairs settles |
| dres falls | 0.45 to 0.72 ns | integration; the latch decides within the decision delay below |

The spans are the extracted slices' at ff_cold and ss_cold (architecture, section 4). Calibration: two settling
cycles, seven search steps of six cycles (a sign and six magnitude bits, five votes and a majority each, with a half
step held during the magnitude bits), one cycle to add the nominal codes 10·(i - 3): done at cycle 45 (0.45 us).

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.80 | 1.89 | V |
| temperature | -40 | 27 | 85 | C |
| sampling rate | | 100 | | MS/s |
| input common mode | | 0.3 | | V |
| source impedance of each input | | 1 | | kOhm |
| LSB | | VDD/36 (50 mV at 1.8 V) | | |
| thresholds | | 0, +-1, +-2, +-3 LSB | | |
| full scale | | +-4 LSB differential | | |

Corners of the sign-off: tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C, R and C high), ss_hot (1.71 V, 85 C, high),
ff_cold (1.89 V, -40 C, low).

## Characteristics

Every row of the specification and of the project (signoff/hauvra.limits.toml, signoff/hauvra.toml) and the slice's
own row (signoff/slice.toml), from run A: the worst over the mismatch samples where a row has them, as the sign-off
judges it; the margin is the limit less the worst figure (negative: missed). Typed out by docs/corner_table.py
from the run's values.csv (a generated table). The quantizer's rows simulate the extracted slice with the phase
generator and the mux from their schematics, so the sign-off's own tables call them "on the schematic".

| row | limit | tt | ss_cold | ss_hot | ff_cold | unit | margin | from (run A) |
|---|---|---|---|---|---|---|---|---|
| ramp_tt | <= 0 | 0 |  |  |  | count | 0 | extracted slice in the whole quantizer |
| ramp | <= 0 | 0 | 0 | 0 | 0 | count | 0 | extracted slice in the whole quantizer |
| threshold_error | <= 12 | 6.85 | 5.55 | 8.75 | 15.75 | mV | -3.75 | extracted slice in the whole quantizer |
| threshold_error_uncal | reported (stretch) | 2.65 | 4.25 | 6.05 | 11.25 | mV |  | extracted slice in the whole quantizer |
| tuning_range | >= 250 | 316.3 | 296.9 | 311.9 | 313.2 | mV | 46.9 | extracted slice in the whole quantizer |
| tuning_step | <= 6 | 5.422 | 5.213 | 5.301 | 5.571 | mV | 0.429 | extracted slice in the whole quantizer |
| decision_delay | <= 3 | 1.403 | 2.165 | 1.966 | 0.992 | ns | 0.835 | extracted slice in the whole quantizer |
| noise | <= 1.5 | 0.7371 | 0.4084 | 0.8002 | 0.6252 | mV rms | 0.7 | schematic estimate (.noise) with the drawn slice's wiring on d and s |
| supply_current | <= 550 | 817.8 |  |  |  | uA | -268 | extracted slice in the whole quantizer |
| sndr | >= 17.5 | 19.52 | 19.3 | 19.65 | 18.92 | dB | 1.42 | model (parameters from the extracted slice) |
| model_agreement | <= 3 | 0.287 |  |  |  | mV rms | 2.71 | model (parameters from the extracted slice) |
| logic_bench | <= 0 | 0 |  |  |  | count | 0 | RTL (Icarus), run once: no corner bears on it, its figure in the tt column |
| logic_reset | <= 0 | 0 |  |  |  | count | 0 | RTL (Icarus), run once: no corner bears on it, its figure in the tt column |
| flow_violations | <= 0 | 0 |  |  |  | count | 0 | RTL through the flow (sky130hd), run once at the flow's own ss_100C_1v60 and ff_n40C_1v95 |
| flow_setup_slack | >= 0 | 0.245 |  |  |  | ns | 0.245 | RTL through the flow (sky130hd), run once at the flow's own ss_100C_1v60 and ff_n40C_1v95 |
| flow_hold_slack | >= 0 | 0.196 |  |  |  | ns | 0.196 | RTL through the flow (sky130hd), run once at the flow's own ss_100C_1v60 and ff_n40C_1v95 |
| noise_ratio | <= 1.2 (stretch) | 0.8364 | 0.8839 | 0.8373 | 0.8787 |  | 0.316 | schematic estimate (.noise) with the drawn slice's wiring on d and s |
| delay_ratio | <= 1.5 (stretch) | 1.145 | 1.193 | 1.15 | 1.129 |  | 0.307 | extracted slice in the whole quantizer |
| quantizer_thresholds | <= 12 | 1.7 | 3.7 | 7.1 | 10.7 | mV | 1.3 | extracted slice in the whole quantizer |
| gain_error | <= 4.5 | 0.195 | 1.614 | 4.986 | 9.719 | mV | -5.22 | extracted slice in the whole quantizer |
| timing_slack | >= 0.3 | 1.572 | 0.3244 | 0.5764 | 2.329 | ns | 0.0244 | extracted slice in the whole quantizer |
| memory | <= 0.5 | 0.1 | 0.05 | 0.1 | 0.2 | mV | 0.3 | extracted slice in the whole quantizer |
| carry_step | <= 6 | 3.595 | 4.878 | 4.915 | 3.148 | mV | 1.08 | extracted slice in the whole quantizer |
| search_residual | <= 0.5 | 0.89 | 0.495 | 0.663 | 1.095 | step | -0.595 | extracted slice in the whole quantizer |
| slice_decides | <= 0 | 0 | 0 | 0 | 0 | count | 0 | extracted slice alone (slice.toml) |

Samples: 3 at tt for ramp_tt, 8 at each corner for threshold_error and search_residual (with their stretch row
threshold_error_uncal, judged in the nominal runs); every other row nominal. Not met: threshold_error,
gain_error, search_residual and supply_current (see Not met).

Key parameters (run A; extracted unless marked):

| quantity | tt | over the four corners | unit | how |
|---|---|---|---|---|
| LSB | 50.0 | 47.5 to 52.5 | mV | VDD/36 |
| largest trim step between adjacent codes (every carry) | 5.42 | 5.21 to 5.57 | mV | tuning bench, nominal |
| tuning range, code -63 to +63 | 316.3 | 296.9 to 316.3 | mV | tuning bench |
| decision delay, 1 mV, code +-63 | 1.40 | 0.99 to 2.17 | ns | tuning bench |
| input-referred noise (estimate) | 0.74 | 0.41 to 0.80 | mV rms | noise deck, .noise on the schematic with the slice's wiring |
| worst transition of the calibrated ramp, nominal | 3.25 | 3.25 to 11.03 | mV | quantizer bench |
| worst calibrated threshold, 8 samples | 6.85 | 5.55 to 15.75 | mV | trim bench |
| supply current, 100 MS/s, after calibration | 817.8 | 773.3 to 848.5 (nominal runs) | uA | quantizer bench |
| calibration | 45 | | clock cycles | the logic (RTL), from the first rise after rst_n |
| fitted k+ / k- (threshold shift per volt of source shift) | 1.161 / 1.152 | 1.088 to 1.204 | | model bench, against the source readings at the start of integration |
| fitted noise sigma_n | 0.737 | 0.408 to 0.800 | mV rms | model bench |
| fitted delay law t0 / tau | 1.223 / 0.050 | t0 0.877 to 1.789 | ns | model bench, delay = t0 + tau ln(1 mV / vod) |
| SNDR, full-scale sine near Nyquist | 19.52 | 18.92 to 19.65 | dB | model |
| slice area (one of seven) | 202.2 x 162.1 | | um | layout's bounding box, 32,769 um2 (slice.toml) |

The figures at the other corners and the supply current outside tt are printed by the same benches in run A;
the specification judges the supply current at tt only.

## Margins

The smallest margins of the rows that are met (run A):
- **timing_slack 0.324 ns at ss_cold** against 0.3 ns: half a period less clk to dres, the decision delay at +-63
  and 1 mV, and the q flip-flop's setup from the kit's Liberty. The kick's gap (R22) must not lengthen.
- **tuning_step 5.571 mV at ff_cold** against 6 mV: 7 % margin; the step is VDD/360 by design, so it is the
  largest at the highest supply.
- **quantizer_thresholds 10.7 mV at ff_cold** against 12 mV, and the calibrated ramp's worst transition at ff_cold,
  11.03 mV: the step's shortfall at ff_cold (gain_error) is most of both.
- **carry_step 4.915 mV at ss_hot** against 6 mV; **decision_delay 2.165 ns at ss_cold** against 3 ns.
- **sndr 18.92 dB at ff_cold** against 17.5 dB (model).
- **flow_setup_slack 0.245 ns** at the slow Liberty corner (ss_100C_1v60), **flow_hold_slack 0.196 ns** at the fast.
- tuning_range 296.9 mV at ss_cold against 250 mV; noise 0.80 mV at ss_hot against 1.5 mV; memory 0.2 mV
  against 0.5 mV; model_agreement 0.29 mV at tt against 3 mV.

## Plots

Each is drawn by docs/plots/plots.py from run A's folders (`make plots LABEL="run A"`); the layout by
design/layout/render.py (`make layout-png`).

![threshold against trim code](plots/thresholds.png)

Threshold against trim code of comparator 3, extracted slice in the whole quantizer, at the four corners:
bisections of the tuning and model benches (dots) and the model's curve from the parameters the model bench fitted
at that corner (lines); right, the bisections less the model.

![ramp](plots/ramp.png)

The quantizer's slow ramp at tt after calibration, with the logic co-simulated (extracted slice): the output code as
the logic samples q, against the input.

![delay](plots/delay.png)

Decision delay against overdrive at code 0 (dots, the model bench's runs on the extracted slice) with the fitted law
t0 + tau·ln(1 mV/|vod|), and at code +63 and 1 mV (squares); the limit is 3 ns at 1 mV and +-63.

![spectrum](plots/spectrum.png)

The model's output spectrum at tt, a coherent full-scale sine near Nyquist after calibration (model, parameters from
the extracted slice).

![layout](plots/hauvra_slice_layout.png)

The slice as drawn (design/layout/hauvra_slice.tcl).

## Long records (model)

From docs/records.md (run R: `make records` on run A's fitted parameters; the model, with no mismatch between its
seven comparators, so these are the statistics of the noise, the steps and the search):

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| comparators within half a step after the search (1,000 seeds) | 0.9991 | 0.9989 | 0.9997 | 0.9974 |
| worst residual, steps | 0.73 | 0.61 | 0.80 | 0.66 |
| worst calibrated threshold error, mV | 4.38 | 4.86 | 6.05 | 10.67 |
| worst DNL / INL, LSB (100 seeds) | 0.061 / 0.063 | 0.059 / 0.098 | 0.091 / 0.103 | 0.134 / 0.157 |
| SNDR / SFDR, 65,536 samples, dB | 19.53 / 27.2 | 19.32 / 25.8 | 19.64 / 28.0 | 18.92 / 24.0 |

The records list as failures that some comparators end outside half a step (0.03 to 0.26 % of them): the noise
the model's only random input, moves them.

## Not met

From signoff/pending (run A), each with its cause and the attempts made; the design notes and the review table
say more:
- **threshold_error** 15.75 mV at ff_cold sample 4 (limit 12 mV): the step at ff_cold is 6 % short of tt's, so the
  outer thresholds, 30 codes out, miss by about 9.5 mV before any offset; the search's residual adds to it.
- **gain_error** 9.72 mV at ff_cold, 4.99 mV at ss_hot (limit 4.5 mV): the stage's k and the fixed share of the
  capacitance on s over the corners.
- **search_residual** 1.095 step at ff_cold sample 4 (limit 0.5): the search decides with the inputs tied, the
  quantizer through the pass gates, and the two see different thresholds.
- **supply_current** 817.8 uA at tt (limit 550 uA): the drawn wiring switched each cycle costs about 333 uA.
- The sign-off's own time: run A took 107.8 min and 711.7 CPU-minutes, over the 60 minutes and 240 CPU-minutes
  that the project holds it to (README, Run time).
