# Hauvra: the project's review table

The findings R1 to R7 of the design review of the plan (Design review of the plan, one round), and R8 to R16 and R26
of the later reviews, each with the run or test that answers it and its state. "Runs in CI" means that the bench
runs under `signoff run signoff/hauvra.toml` at every corner named; the figures are in the README's results table,
which names the run. The last row is a fault found later, at a crossing of the specification's ranges.

| finding | what it owes | answered by | state |
|---|---|---|---|
| R1: the mux does not isolate the live input during calibration | a full-scale input held through the 1 kOhm sources during calibration; each comparator's ramp transition against its target | `quantizer` bench (benches/quantizer.sp, post benches/ramp.py): -4.5 LSB held on inp, inn until the ramp starts; prints `transition_I_mv` and `transition_error_I_mv`. The mux (hauvra_mux) opens its pass gates before it closes its tie gates (cross-coupled NOR). The `trim` and `qthresh` benches also hold -225 mV on the sources while they search | runs in CI; see the results table for the transitions |
| R2: seven input pairs kick the shared input at the compare edge | trim and tuning benches with the six neighbours active on the shared lines; the project's row `quantizer_thresholds` at every corner | `trim`, `tuning` and `qthresh` all simulate the whole hauvra_quantizer (all seven slices, phase generator, mux) with 1 kOhm sources. Integration (dres falling) starts about 0.6 ns after the compare switches close (hauvra_phasegen). Row `quantizer_thresholds` (qthresh.error_mv <= 12 mV) | runs in CI at every corner |
| R3: the gain of the trim step drifts with the capacitor corners | `gain_error_mv` at every corner, as a row at 4.5 mV | `tuning` bench prints `gain_error_mv`; the project's row `gain_error`. The DAC is 343 units of one 1 x 1 um cap_mim_m3_1 (Cfix 280 of the same unit); the slice is simulated as drawn and extracted, so the wiring on s that does not follow the MIM corners is the layout's own | runs in CI at every corner; not met (R8, signoff/pending) |
| R4: the standard pfet_01v8 pair is nearly off at the extreme code at ss_cold | the delay at ss_cold, code +-63; the device choice in the design memo | `tuning` bench prints `delay_ns` (codes +-63, 1 mV) at every corner; the pair and the compare switches are pfet_01v8_lvt; the design memo, section 2 | runs in CI at every corner |
| R5: the benches do not fit 30 minutes | one ngspice session per run, one decision per search step, timing of the whole run | hauvra/qbench.py keeps one ngspice session per run and sets stimuli by `alter` (no re-parse); the search takes one decision a step; the whole `signoff run` is timed on a clean clone and the time stands in the README | one session per run: done. The 30 minutes: not met; the clean-clone run D took 85.1 min and 437.7 CPU-minutes (README, Run time; signoff/pending, run_time and run_cpu) |
| R6: the model cannot agree with the extracted slice as planned | a model test on a known odd curve at both signs, and the row model_agreement | hauvra/model.py: th = th0 + sgn(c)(k± dVs + k2± dVs²), a k and k2 a side, fitted at 0, ±32, ±63 from the model bench's own bisections on the extracted slice; tests/test_model.py gives a known curve with unequal sides back in both orders, and catches a doubled shift and a swapped side; the `model` bench (benches/model.py), row model_agreement at tt | met in the clean-clone run D (README): agreement_mv 0.287 mV at tt, limit 3 mV; the model bench runs in CI at the four corners (sndr 18.68 dB at ff_cold, the worst) |
| R7: the SR latch hides a late or missing decision | a bisection test whose q never toggles must fail; the project's row `timing_slack` at every corner | hauvra/decision.py refuses a missing forced answer, a forced cycle that had not decided, a swapped output and a q pulse in a forced cycle; a measured decision that had not reached q by the sampling edge is listed as late, and hauvra/bisection.py ends on it only after 1 mV below and above decide cleanly after the opposite answer forced, as the delay is specified (design notes, 16); it refuses a q that never toggles; tests/test_decision.py, tests/test_bisection.py and tests/test_ngspice.py cover them. `tuning` prints `timing_slack_ns`; the project's row `timing_slack` | tests run in CI; the row runs at every corner |
| R8: the trim step's gain k moves with the corner | gain_error_mv at every corner (row gain_error, 4.5 mV); a design note with the project's table of stage variants at the four corners | the stage redesigned (pair's source and n-well on s, lvt transmission-gate switch on the drain side), its mechanisms separated and its variants tabled (design notes, 13); the `step` bench of benches/design.toml prints the normalised step; Cfix set again for k = 0.99 | open: the DAC is straight (design notes 18), so the spread is the stage's k and the fixed share on s: normalised step over 30 codes 0.94 at ff_cold and 1.03 at ss_hot against tt (carry bench); gain_error 10.19 mV at ff_cold in run D (signoff/pending), after three recorded attempts (design notes, 13); the next attempts are R18 and R21's |
| R9: a floating node remembers the last decision | every node driven each cycle; row `memory` (<= 0.5 mV) | the new stage has no floating node (x is pulled to s by the pair's channel); the half step's middle plate is set to vdd in reset; `tuning` prints `memory_mv` at codes 0 and +-63, row `memory` | runs in CI at every corner; the step bench read 0.0 mV at all four corners (design notes, 13) |
| R10: the sign-off run takes 52 minutes | the whole run timed in the README, <= 30 minutes aimed, never above 60 | one running transient a run with one clock cycle a decision (hauvra/decision.py); brackets from what the run already measured (hauvra/sides.py, the local slope of the roles), wide enough that they seldom miss on the drawn slice; resolutions fitted to each row (0.1 mV for steps and memory, 0.2 mV for the residual and carries, 0.4 mV for the calibrated roles, 1.6 mV for the reported uncalibrated figure, measured only in the nominal runs where its stretch row is judged); the circuit fault aimed at the carry bench (about 60 decisions) instead of the tuning bench | open: the clean-clone run D took 85.1 min on 8 cores and 437.7 CPU-minutes (README, Run time), over the 60 minutes since the model bench, the logic's flow and the third fault were added; in run A a cycle cost twice as much with eight runs at once as alone. The quantizer bench's cycles cost the decision benches' since ngspice's tolerance is kept with the logic's XSPICE instances in the deck (design notes 23); signoff/pending, run_time |
| R11: the project cites a plan that is not in the project | every citation resolves inside the project | docs/architecture.md, the project's own architecture (blocks, phases, budgets), cited as "architecture, section N"; this table for R1 to R15 | done |
| R12: the 12 mV budget does not close at ff_cold; the search leaves a whole step | the trim bench prints the residual th(c_off) beside error_mv (within +-step/2 at every corner and sample); the cal_rtl bench shows the residual centred | a half step in each DAC (hauvra_dac, two units in series), held by hauvra_cal against the trim's direction during the magnitude steps and released at done; the Python search follows it (hauvra/trimsearch.py). `trim` prints `residual_mv` and `residual_steps`; tests/test_trimsearch.py proves the bound on an ideal comparator; the cal_rtl bench (benches/cal_rtl_tb.sv, row logic_bench) checks the side every cycle and the residual (centred scenario: worst 2.5 mV of a 5 mV step). With two equal units the half step was 0.46 of a step on transistors (design notes, 11) | open: the half step is half a step on the drawn slice since its first unit is 2.1 um wide (0.51 and 0.50 at tt, design notes 21 and 26); residual_steps reads up to 0.75 in run D (tt sample 2), since the search decides with the inputs tied and sees up to 2.5 mV another threshold than the pass gates give (signoff/pending, search_residual; R19) |
| R13: drawing the array adds capacitance on s that does not follow the MIM corners | on the extracted slice at ff_cold and ss_cold, the normalised step over 30 codes and step_mv at 31|32; again at the passive crossings | the array drawn as rows of one plate, each strap over its own plate, one spine a half, buses in met2 under their own plates (design/layout/hauvra_slice.tcl); the two-row tile extracted first (`make tile`); every whole-quantizer bench simulates the extracted slice; the `carry` bench prints the normalised step over 30 codes and the steps at 15|16 and 31|32 of both signs, the project's row `carry_step` (6 mV) at every corner, and runs again at the crossings (`make crossings`) | runs in CI at every corner: carry_step 4.89 mV worst in run D (ss_hot), the carries short, not long (design notes 17, 18); the crossings ran before the DAC changes of design notes 18, 21, 22 and 26 (docs/crossings.md, run X) |
| R14: once the slice is one extracted leaf, the model's k has no extracted source of its own | the model bench at tt prints the fitted k± beside the schematic's; the model-moving circuit fault moves sndr or agreement past its limit | benches/model.py reads each bit's source shift on s1 and s2 of the extracted slice in the whole quantizer, bisects the slice at 0, ±32, ±63 for th0, k±, k2±, times its delay and runs the noise deck, all in its own run at the corner; it judges agreement at -48, -16, +16, +48 only and prints k_plus, k_minus beside k_design = 0.99. The fault fault_circuit_model (tests/faults/dac_group4_slow_pulldown.patch: group 4's shift-gated pull-down at L = 1.5 um) | met in run D: k+ 1.161, k- 1.151 at tt against the readings where integration starts (architecture, section 8); fault_circuit_model caught, agreement_mv 8.94 mV and sndr_db 13.34 dB at tt |
| R15: at ss_cold the vote logic sits between q and the trim flip-flops | cal_flow's setup slack at the q inputs with q's input delay (half a period, clk to dres, the delay at +-63 and 1 mV at the slowest corner) >= 0; the cal_rtl bench gives the same c_off with q delayed by the decision-delay law as with an instant q | rtl/hauvra_cal.sv captures each q in one plain flip-flop (q_r) at the clock's rise and counts the votes from it a cycle later, so a step takes six cycles and done rises at cycle 45 (architecture section 7, design notes 24); the cal_rtl bench (benches/cal_rtl_tb.sv, row logic_bench) repeats each calibration with q landing by the law (1.40 to 2.17 ns at 1 mV, cut at 10 ps before the edge) and compares c_off with the instant run | answered: cal_rtl met (failures 0, README run L); cal_flow's setup slack at q_r 0.245 ns at the slow corner (ss_100C_1v60), hold 0.196 ns, 0 violations, once the port buffers sit on the outputs only (design notes 24); `tuning` now takes the logic's setup from the kit's Liberty of that flip-flop (sky130_fd_sc_hd__dfrtp_1, hauvra/liberty.py, tests/test_liberty.py), not a flat 0.3 ns |
| R16: the README's first command fails on a fresh clone | `make sim` in a fresh clone with an empty HOME, before each stop | the Makefile's `sim` target builds the layout, as `signoff` does | answered: run E (README): `make sim` in a fresh clone of cbac7e9 with an empty HOME built the layout and ran the quantizer bench at tt with its three samples (ramp_tt 0); it exits non-zero while supply_current, which it judges, is pending |
| R26: the sign-off costs 373 CPU-minutes | the whole CI under 240 CPU-minutes with every corner, sample and row kept; the clean-clone run's CPU time in the README | where a cycle's CPU goes measured (design notes 23); the quantizer bench's tolerance kept with the logic's XSPICE instances in the deck (xtrtol, design notes 23: 38 % less a cycle) | open: run D took 437.7 CPU-minutes (README, Run time; signoff/pending, run_cpu) |
| trim step over 6 mV at fast devices, 1.89 V, 85 C | the step there, outer carries included | row tuning_step_ff_hot; outer carries bisected; floating half-step plate kept from group plates (design notes 26) | met, run D: 5.918 mV |
