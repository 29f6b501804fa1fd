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
- **D**: the clean-clone `.ci/run` of commit cbac7e9 (empty HOME, 8 cores, 2026-12-26): `signoff run
  signoff/hauvra.toml` (every row at every corner, with 8 mismatch samples where the row asks for them, and
  tuning_step once more with fast devices at 1.89 V and 85 C) and `signoff run signoff/slice.toml` (DRC, LVS,
  extraction, the slice alone at four corners).
- **R**: `make records LABEL="run D"` on run D's model parameters (docs/records.md): the model's long records.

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
The trims hold the thresholds at the temperature and supply where the calibration ran: calibrate again (release
rst_n) once either has moved.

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
own row (signoff/slice.toml), from run D: the worst over the mismatch samples where a row has them, as the sign-off
judges it; the margin is the limit less the worst figure (negative: missed). Typed out by docs/corner_table.py
from the run's values.csv (a generated table). The quantizer's rows simulate the extracted slice with the phase
generator and the mux from their schematics, so the sign-off's own tables call them "on the schematic".
tuning_step_ff_hot is tuning_step with fast devices at 1.89 V and 85 C (R and C low): the ff_cold corner at 85 C.

| row | limit | tt | ss_cold | ss_hot | ff_cold | unit | margin | from (run D) |
|---|---|---|---|---|---|---|---|---|
| ramp_tt | <= 0 | 0 |  |  |  | count | 0 | extracted slice in the whole quantizer |
| ramp | <= 0 | 0 | 0 | 0 | 0 | count | 0 | extracted slice in the whole quantizer |
| threshold_error | <= 12 | 4.55 | 6.15 | 6.95 | 13.55 | mV | -1.55 | extracted slice in the whole quantizer |
| threshold_error_uncal | reported (stretch) | 3.05 | 5.05 | 6.05 | 12.05 | mV |  | extracted slice in the whole quantizer |
| tuning_range | >= 250 | 314.8 | 295.7 | 310.6 | 311.8 | mV | 45.7 | extracted slice in the whole quantizer |
| tuning_step | <= 6 | 5.316 | 5.112 | 5.63 | 5.208 | mV | 0.37 | extracted slice in the whole quantizer |
| decision_delay | <= 3 | 1.402 | 2.174 | 1.962 | 0.99 | ns | 0.826 | extracted slice in the whole quantizer |
| noise | <= 1.5 | 0.7371 | 0.4084 | 0.8002 | 0.6252 | mV rms | 0.7 | schematic estimate (.noise) with the drawn slice's wiring on d and s |
| supply_current | <= 550 | 819.8 |  |  |  | uA | -270 | extracted slice in the whole quantizer |
| sndr | >= 17.5 | 19.47 | 19.23 | 19.59 | 18.68 | dB | 1.18 | model (parameters from the extracted slice) |
| model_agreement | <= 3 | 0.287 |  |  |  | mV rms | 2.71 | model (parameters from the extracted slice) |
| logic_bench | <= 0 | 0 |  |  |  | count | 0 | RTL (Icarus), run once: no corner bears on it, its figure in the tt column |
| logic_reset | <= 0 | 0 |  |  |  | count | 0 | RTL (Icarus), run once: no corner bears on it, its figure in the tt column |
| flow_violations | <= 0 | 0 |  |  |  | count | 0 | RTL through the flow (sky130hd), run once at the flow's own ss_100C_1v60 and ff_n40C_1v95 |
| flow_setup_slack | >= 0 | 0.245 |  |  |  | ns | 0.245 | RTL through the flow (sky130hd), run once at the flow's own ss_100C_1v60 and ff_n40C_1v95 |
| flow_hold_slack | >= 0 | 0.196 |  |  |  | ns | 0.196 | RTL through the flow (sky130hd), run once at the flow's own ss_100C_1v60 and ff_n40C_1v95 |
| noise_ratio | <= 1.2 (stretch) | 0.8364 | 0.8839 | 0.8373 | 0.8787 |  | 0.316 | schematic estimate (.noise) with the drawn slice's wiring on d and s |
| delay_ratio | <= 1.5 (stretch) | 1.145 | 1.198 | 1.148 | 1.128 |  | 0.302 | extracted slice in the whole quantizer |
| quantizer_thresholds | <= 12 | 1.9 | 4.5 | 6.3 | 11.5 | mV | 0.5 | extracted slice in the whole quantizer |
| gain_error | <= 4.5 | 1.062 | 1.629 | 4.043 | 10.19 | mV | -5.69 | extracted slice in the whole quantizer |
| timing_slack | >= 0.3 | 1.573 | 0.3164 | 0.5804 | 2.331 | ns | 0.0164 | extracted slice in the whole quantizer |
| memory | <= 0.5 | 0.1 | 0.05 | 0 | 0.1 | mV | 0.4 | extracted slice in the whole quantizer |
| carry_step | <= 6 | 4.165 | 4.868 | 4.888 | 3.715 | mV | 1.11 | extracted slice in the whole quantizer |
| tuning_step_ff_hot | <= 6 |  |  |  | 5.918 (temp 85) | mV | 0.082 | extracted slice in the whole quantizer |
| search_residual | <= 0.5 | 0.75 | 0.621 | 0.537 | 0.676 | step | -0.25 | extracted slice in the whole quantizer |
| slice_decides | <= 0 | 0 | 0 | 0 | 0 | count | 0 | extracted slice alone (slice.toml) |

Samples: 3 at tt for ramp_tt, 8 at each corner for threshold_error and search_residual (with their stretch row
threshold_error_uncal, judged in the nominal runs); every other row nominal. Not met: threshold_error,
gain_error, search_residual and supply_current (see Not met).

Key parameters (run D; extracted unless marked):

| quantity | tt | over the four corners | unit | how |
|---|---|---|---|---|
| LSB | 50.0 | 47.5 to 52.5 | mV | VDD/36 |
| largest trim step between adjacent codes (every binary carry, and every carry from group 0 into group 1 past 32) | 5.32 | 5.11 to 5.63; 5.92 with fast devices at 1.89 V and 85 C | mV | tuning bench, nominal |
| tuning range, code -63 to +63 | 314.8 | 295.7 to 314.8 | mV | tuning bench |
| decision delay from dres falling (start of integration) to q, 1 mV, code +-63 | 1.40 | 0.99 to 2.17 | ns | tuning bench |
| clock fall to q, 1 mV, code +-63 | 3.08 | 2.33 to 4.34 | ns | tuning bench: clk_to_dres_ns + delay_ns. q is captured at the next clock rise, so the clock's low half must be longer than this time plus the capture flip-flop's setup |
| input-referred noise (estimate) | 0.74 | 0.41 to 0.80 | mV rms | noise deck, .noise on the schematic with the slice's wiring |
| worst transition of the calibrated ramp, nominal | 3.25 | 3.25 to 11.03 | mV | quantizer bench |
| worst calibrated threshold, 8 samples | 4.55 | 4.55 to 13.55 | mV | trim bench |
| supply current, 100 MS/s, after calibration | 819.8 | 775.2 to 850.8 (nominal runs) | uA | quantizer bench |
| calibration | 45 | | clock cycles | the logic (RTL), from the first rise after rst_n |
| fitted k+ / k- (threshold shift per volt of source shift) | 1.161 / 1.151 | 1.087 to 1.194 | | model bench, against the source readings at the start of integration |
| fitted noise sigma_n | 0.737 | 0.408 to 0.800 | mV rms | model bench |
| fitted delay law t0 / tau | 1.222 / 0.050 | t0 0.878 to 1.788 | ns | model bench, delay = t0 + tau ln(1 mV / vod) |
| SNDR, full-scale sine near Nyquist | 19.47 | 18.68 to 19.59 | dB | model |
| slice area (one of seven) | 202.2 x 162.1 | | um | layout's bounding box, 32,769 um2 (slice.toml) |

The figures at the other corners and the supply current outside tt are printed by the same benches in run D;
the specification judges the supply current at tt only.

## Margins

The smallest margins of the rows that are met (run D):
- **timing_slack 0.316 ns at ss_cold** against 0.3 ns: half a period less clk to dres, the decision delay at +-63
  and 1 mV, and the q flip-flop's setup from the kit's Liberty. The kick's gap (R22) must not lengthen.
- **tuning_step_ff_hot 5.918 mV** with fast devices at 1.89 V and 85 C against 6 mV (1.4 %): the outer codes step
  about 1.11 VDD/360 there, where the stage's k is highest; **tuning_step 5.63 mV at ss_hot** at the four corners.
- **quantizer_thresholds 11.5 mV at ff_cold** against 12 mV, and the calibrated ramp's worst transition at ff_cold,
  11.03 mV: the step's shortfall at ff_cold (gain_error) is most of both.
- **carry_step 4.888 mV at ss_hot** against 6 mV; **decision_delay 2.174 ns at ss_cold** against 3 ns.
- **sndr 18.68 dB at ff_cold** against 17.5 dB (model).
- **flow_setup_slack 0.245 ns** at the slow Liberty corner (ss_100C_1v60), **flow_hold_slack 0.196 ns** at the fast.
- tuning_range 295.7 mV at ss_cold against 250 mV; noise 0.80 mV at ss_hot against 1.5 mV; memory 0.1 mV
  against 0.5 mV; model_agreement 0.29 mV at tt against 3 mV.

## Plots

Each is drawn by docs/plots/plots.py from run D's folders (`make plots LABEL="run D"`); the layout by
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

From docs/records.md (run R: `make records` on run D's fitted parameters; the model, with no mismatch between its
seven comparators, so these are the statistics of the noise, the steps and the search):

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| comparators within half a step after the search (1,000 seeds) | 0.9979 | 0.9954 | 0.9997 | 0.9854 |
| worst residual, steps | 0.72 | 0.60 | 0.79 | 0.63 |
| worst calibrated threshold error, mV | 3.85 | 5.33 | 5.19 | 12.09 |
| worst DNL / INL, LSB (100 seeds) | 0.099 / 0.068 | 0.089 / 0.108 | 0.091 / 0.083 | 0.199 / 0.217 |
| SNDR / SFDR, 65,536 samples, dB | 19.47 / 26.8 | 19.25 / 25.4 | 19.58 / 27.7 | 18.68 / 23.1 |

The records list as failures that some comparators end outside half a step (0.03 to 1.5 % of them), the noise,
the model's only random input, moving them, and that 1.5 % of the calibrations at ff_cold end over 12 mV.

## Not met

From signoff/pending (run D), each with its cause and the attempts made; the design notes and the review table
say more:
- **threshold_error** 13.55 mV at ff_cold sample 2 (limit 12 mV): the step at ff_cold is 6 % short of tt's, so the
  outer thresholds, 30 codes out, miss by about 10 mV before any offset; the search's residual adds to it.
- **gain_error** 10.19 mV at ff_cold (limit 4.5 mV; 4.04 mV at ss_hot): the stage's k and the fixed share of the
  capacitance on s over the corners.
- **search_residual** 0.75 step at tt sample 2 (limit 0.5): the search decides with the inputs tied, the
  quantizer through the pass gates, and the two see different thresholds.
- **supply_current** 819.8 uA at tt (limit 550 uA): the drawn wiring switched each cycle costs about 333 uA.
- The sign-off's own time: run D took 85.1 min and 437.7 CPU-minutes, over the 60 minutes and 240 CPU-minutes
  that the project holds it to (README, Run time).
