# Hauvra: crossings

The crossings that the specification's ranges allow beyond the sign-off's four corners, each block's shortest bench
once, outside CI: `make crossings` (benches/design.toml, nominal runs without mismatch samples): the step bench
(stage, latch, DACs: normalised step over 30 codes and memory), the carry bench (the 15|16 and 31|32 carries of both
signs, R13 at the passive crossings), the quantizer bench (mux, phase generator and logic: the ramp and the supply
current) and the noise bench (a .noise estimate), at

| corner | process | vdd | temp | R, C |
|---|---|---|---|---|
| x_ss_cold_hv | ss | 1.89 V | -40 C | high |
| x_ff_hot_lv | ff | 1.71 V | 85 C | low |
| x_ss_lowrc | ss | 1.71 V | -40 C | low |
| x_ff_highrc | ff | 1.89 V | -40 C | high |

## The run
`make crossings JOBS=4` on commit d78503e's circuits and benches (the slice as drawn and extracted, C only; phase
generator and mux from their schematics; the noise bench from the schematic cells with the extracted wiring added),
2026-12-25, beside the in-tree sign-off run of the same change. make ended with an error, because signoff sim judges
supply_current at these corners too (its row holds at tt only); every bench ran to its end.

| bench, figure | x_ss_cold_hv | x_ff_hot_lv | x_ss_lowrc | x_ff_highrc | limit | sign-off corners (same change) |
|---|---|---|---|---|---|---|
| step: norm_step (+ / -) | 1.0170 / 1.0148 | 1.0714 / 1.0711 | 0.9574 / 0.9539 | 1.0417 / 1.0408 | within 1.5 % of tt (R8) | carry bench: tt 1.0330, ss_cold 1.0263, ss_hot 1.0558, ff_cold 0.9654 |
| step: memory_mv | 0.00 | -0.10 | -0.05 | 0.00 | 0.5 (row memory) | 0.05 to 0.20 |
| step: th(0) mV | -1.82 | -1.12 | -2.02 | -1.32 | | |
| carry: carry_step_mv | 4.742 | 5.088 | 1.548 | 5.868 | 6 | 7.02 at ss_hot (fails) |
| carry: step 31\|32 (+) mV | 1.342 | 0.488 | 0.748 | 0.068 | | |
| quantizer: ramp_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| quantizer: idd_ua | 861.6 | 765.6 | 715.7 | 896.1 | 550 (at tt) | 807.9 at tt (fails) |
| noise: noise_mv | 0.537 | 0.952 | 0.432 | 0.591 | 1.5 | 0.41 to 0.80 |
| noise: noise_ratio | 0.808 | 0.891 | 0.898 | 0.847 | 1.2 (stretch) | |

## What they show
- **Nothing stops working at a crossing:** every decision resolved, the ramp has no missing code or bubble, the
  noise stays under 1 mV.
- **The step's spread is wider than at the sign-off's corners:** from 0.954 (ss devices with low R and C: the
  smallest MIM unit against the fixed wiring on s and the slowest pair) to 1.071 (ff devices hot at 1.71 V), a
  -7.4 % to +3.7 % spread about tt's 1.033. This is R8's miss (signoff/pending, gain_error), not a new one, and the
  crossing is not kept as a row of its own: gain_error already fails at the sign-off corners.
- **The carries:** the 31|32 carry nearly closes at x_ff_highrc (0.07 mV), the other sign of the long 15|16 carry at
  ss_hot: both are design notes 17 and 18 (bottom plates still settling while the stage integrates).
- **Supply current:** 716 to 896 uA, above the 550 uA of the typical corner, as at tt (signoff/pending,
  supply_current).
