# Hauvra

Hauvra is a 3-bit, 100 MS/s flash quantizer for SKY130 at 1.8 V, the coarse quantizer of a subranging ADC. It
has no reference ladder. Each of its seven comparators holds its own threshold by capacitive source-voltage
shifting: two 6-bit step-down capacitor DACs set the source voltages of a PMOS input pair. A start-up calibration
in SystemVerilog trims out each comparator's offset and then adds its nominal threshold code. One LSB is VDD/36
(50 mV at 1.8 V). The thresholds sit at 0, +-1, +-2 and +-3 LSB, and the input is differential at 0.3 V common
mode, driven through 1 kOhm.

```
 inp ──1k──┐                      vip,vin                               q[6:0] (thermometer)
 inn ──1k──┤ hauvra_mux ───────────────────► 7 × hauvra_slice ─────────────────────► hauvra_cal ──► done, sat
 vcm ──────┘   ▲ cal                          ▲ rst_b shift cmp_b dres dres_b  ▲ dp/dn[5:0], hp/hn ×7 (SystemVerilog)
               │                              │                                │
 clk ──────────┼──────────► hauvra_phasegen ──┘                                │
               └───────────────────────────────────────────────────────────────┘ cal, trim codes
 hauvra_slice = hauvra_stage1 + hauvra_latch + hauvra_dac on s1 (dp, hp) + hauvra_dac on s2 (dn, hn)
```

## Results

The datasheet (docs/datasheet.md) has every row at each corner, the margins, the model's long records and the
plots. Every figure below but the logic's (RTL in Icarus) and the model's is from the slice **as drawn and
extracted** (design/layout/hauvra_slice.tcl, C only, Magic, nominal) in the whole quantizer, with the phase
generator and the mux from their schematics (signoff's tables say "on the schematic" for that reason). The noise
figure is an estimate from .noise on the schematic cells with the drawn slice's wiring on d and s added. The model's
figures come from the model (hauvra/model.py) with its parameters fitted on the extracted slice at each corner.
The runs:
- **D**: the clean-clone `.ci/run` of commit cbac7e9 on 2026-12-26 (empty HOME, 8 cores, run E beside it for its
  first 18 min): green; `signoff run signoff/hauvra.toml` SIGNOFF OPEN (every failure on the pending list, the
  three planted faults caught), `signoff run signoff/slice.toml` SIGNOFF PASS (DRC, LVS, extraction,
  slice_decides, fault_layout caught); 188 unit tests passed. Its time is under "Run time".
- **E**: `make sim` in a fresh clone of commit cbac7e9 with an empty HOME on 2026-12-26, beside run D: 18.2 min,
  44.9 CPU-minutes (four runs); ramp_tt 0 in the three samples, ramp 0 and idd_ua 819.82 at tt (821.1 to 842.0 uA
  in the samples), the nominal trims; it exits non-zero (make's status 2), since supply_current misses (pending).
- **V**: design runs of the half step's layout change on 2026-12-26 (design notes 26): `signoff sim
  signoff/hauvra.toml tuning` in the tree, with fast devices at 1.89 V and 85 C (`--corner ff_cold --at
  temp=85`), on each attempt, and scratch benches bisecting single codes there.
- **R**: `make records` on run D's fitted parameters (docs/records.md): the model's long records.
- **X**: `make crossings` (docs/crossings.md), on the slice before the DAC and half-step changes of design notes
  18, 21, 22 and 26.

Earlier runs, which the design notes, the review table, the flow's SDC and the logic's bench cite:
- **A**: the clean-clone `.ci/run` of commit b01757d on 2026-12-26, before the change of design notes 26 (empty
  HOME, 8 cores): green, SIGNOFF OPEN and SIGNOFF PASS, 107.8 min and 711.7 CPU-minutes. **B**: the same of commit
  cc5e4ed, every figure equal to run A's, 117.7 min and 716.6 CPU-minutes. **C**: `make sim` in a fresh clone of
  cc5e4ed, beside run B: 36.1 min. **S**: the quantizer bench at tt alone on the machine with the bench of b01757d
  (16.2 CPU-minutes).
- **G**: on 2026-12-25, the in-tree `signoff run signoff/hauvra.toml` of commit 6167ca6's circuits and benches:
  SIGNOFF OPEN, every failure on the pending list; 47.5 min on 8 cores.
- **L**: on 2026-12-26, after the logic's q flip-flop (R15, design notes 24), one run at a time on one core of a
  shared machine: `signoff sim signoff/hauvra.toml cal_rtl` (RTL in Icarus, 3 s) and `signoff sim
  signoff/hauvra.toml quantizer --corner tt --samples 0` (the extracted slice, the logic co-simulated, no mismatch,
  the bench then stepping at most 100 ps with bypass and ngspice's tightened tolerance; 20.4 min): ramp_errors 0,
  idd_ua 815.79, done at 481.5 ns, the trims equal to the nominal codes. fault_logic was run by hand on a patched
  copy (`patch -p1`, then the bench's command): cal_rtl.failures 12710.
- **M**: on 2026-12-26, `signoff sim signoff/hauvra.toml model --corner C` at each of the four corners, one run
  beside one other run, with the model bench as committed then; the fault's figure from the same bench on a scratch
  copy of the project with the patch applied and built as signoff builds it. Run A printed the same figures
  (agreement_mv 0.287, 0.439, 1.110, 0.760 mV at tt, ss_cold, ss_hot, ff_cold; the fault 8.90 mV).

Corners: tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C), ff_cold (1.89 V, -40 C). Mismatch
samples: 3 at tt (ramp_tt) and 8 at each corner (threshold_error, search_residual). Every figure is run D's.

| row | figure | limit | worst (where) | tt | from | state |
|---|---|---|---|---|---|---|
| ramp_tt | quantizer.ramp_errors | 0 | 0 (3 samples) | 0 | extracted | met |
| ramp | quantizer.ramp_errors | 0 | 0 (every corner) | 0 | extracted | met |
| supply_current | quantizer.idd_ua | <= 550 uA | 819.8 uA (tt) | 819.8 uA | extracted | pending: the drawn slice's switched wiring (design notes 20) |
| threshold_error | trim.error_mv | <= 12 mV | 13.55 mV (ff_cold sample 2) | 4.55 mV (sample 2) | extracted | pending (R8) |
| threshold_error_uncal (stretch) | trim.uncal_error_mv | | 12.05 mV (ff_cold) | 3.05 mV | extracted | reported |
| search_residual (project) | trim.residual_steps | <= 0.5 step | 0.75 (tt sample 2) | 0.75 (sample 2) | extracted | pending (design notes 21, R19) |
| tuning_range | tuning.range_mv | >= 250 mV | 295.7 mV (ss_cold) | 314.8 mV | extracted | met |
| tuning_step | tuning.step_mv | <= 6 mV | 5.63 mV (ss_hot) | 5.32 mV | extracted | met |
| tuning_step_ff_hot (project) | tuning.step_mv, fast devices at 1.89 V and 85 C | <= 6 mV | 5.92 mV | | extracted | met (design notes 26) |
| decision_delay | tuning.delay_ns: dres falling (start of integration) to q, 1 mV, code +-63 | <= 3 ns | 2.17 ns (ss_cold) | 1.40 ns | extracted | met |
| delay_ratio (stretch) | tuning.delay_ratio | <= 1.5 | 1.20 (ss_cold) | 1.15 | extracted | met |
| noise (estimate) | noise.noise_mv | <= 1.5 mV rms | 0.80 mV (ss_hot) | 0.74 mV | schematic + wiring | met |
| noise_ratio (stretch) | noise.noise_ratio | <= 1.2 | 0.88 (ss_cold) | 0.84 | schematic + wiring | met |
| quantizer_thresholds (project) | qthresh.error_mv | <= 12 mV | 11.5 mV (ff_cold) | 1.9 mV | extracted | met |
| gain_error (project) | tuning.gain_error_mv | <= 4.5 mV | 10.19 mV (ff_cold) | 1.06 mV | extracted | pending (R8, R18, R21) |
| timing_slack (project) | tuning.timing_slack_ns | >= 0.3 ns | 0.316 ns (ss_cold) | 1.57 ns | extracted; the setup from the kit's Liberty | met |
| memory (project) | tuning.memory_mv | <= 0.5 mV | 0.10 mV (tt, ff_cold) | 0.10 mV | extracted | met |
| carry_step (project) | carry.carry_step_mv | <= 6 mV | 4.89 mV (ss_hot) | 4.17 mV | extracted | met; fault_circuit caught |
| slice_decides (slice.toml) | slice.wrong | 0 | 0 (every corner) | 0 | extracted slice alone | met; fault_layout caught |
| sndr | model.sndr_db | >= 17.5 dB | 18.68 dB (ff_cold) | 19.47 dB | model | met (ideal 3-bit on this sine: 19.52 dB) |
| model_agreement | model.agreement_mv | <= 3 mV rms | | 0.29 mV | model against the extracted slice | met; fault_circuit_model caught |
| logic_bench | cal_rtl.failures | 0 | 0 (no corners) | 0 | RTL | met; fault_logic caught |
| logic_reset | cal_rtl.reset_unknowns | 0 | 0 (no corners) | 0 | RTL | met |
| flow_violations | cal_flow.violations | 0 | 0 (routing DRC, antenna, slew, capacitance) | runs once | RTL through the flow | met |
| flow_setup_slack | cal_flow.setup_slack_ns | >= 0 ns | 0.245 ns (slow Liberty corner, at q_r) | runs once | RTL through the flow | met |
| flow_hold_slack | cal_flow.hold_slack_ns | >= 0 ns | 0.196 ns (fast) | runs once | RTL through the flow | met |

The planted faults in run D: fault_circuit (tests/faults/dac_group4_off_by_one.patch) is caught by carry_step at
every corner (8.92, 6.30, 9.03 and 8.47 mV at tt, ss_cold, ss_hot and ff_cold); fault_circuit_model
(model_agreement 8.94 mV rms at tt), fault_logic (cal_rtl.failures 12710) and fault_layout (LVS) are each caught.

What the drawn slice changed, and what mended it (design notes 15 to 22, 26): the DAC's idle plates, kicked
through their neighbours' drops, were still climbing back while the stage integrated, so the first codes stepped up
to 20 % more than VDD/360; the b-gated NAND devices three times wider made threshold against code straight
(tuning_step 7.00 -> 5.42 mV and gain_error 5.00 -> 0.20 mV at tt). The half step's middle plate carries the drawn
wiring, which made it 0.31 of a step until its first unit was drawn 2.1 um wide. A group turned off by a new code
kicked its idle plate in the next compare until each series pull-down put its b-gated device at the plate. The
half step's middle plate floats while the stage integrates, and its rows lay beside group 1's, so group 1 weighed
about 0.12 of a unit more than its two and the outer codes stepped up to 6.65 mV with fast devices at 1.89 V and
85 C; its rows now sit between Cfix rows and its drop away from the groups' (5.92 mV there). What is left: the
normalised step over 30 codes is 0.94 at ff_cold and 1.03 at ss_hot against tt (R8, the stage's k: gain_error and
threshold_error at ff_cold); the search decides with the inputs tied and sees up to 2.5 mV another threshold than
the pass gates give (search_residual); the wiring switched each cycle raises the supply current from 477.6 uA
(no wiring, design notes 20) to 819.8 uA at tt.

**Run time.** Run D took **85.1 min** on 8 cores and **437.7 CPU-minutes** (26,161 s user and 102 s system,
514 % of a core on average; run E ran beside it for its first 18 min): the unit tests and builds about 1 min,
`signoff run signoff/hauvra.toml` its spec rows 4,415 s and its faults 672 s, `signoff run signoff/slice.toml`
about 20 s. That is over the 60 minutes that R10 allows and the 240 CPU-minutes that R26 asks, and both stand in
signoff/pending. Where it goes, summed over each bench's run folders (wall time of each one-core run under the
machine's load): the tuning bench's 5 runs 153 min (304 to 349 decisions each; the fifth, with fast devices at
1.89 V and 85 C, 27 min and the last to end), the trim bench's 36 runs 125 min, the quantizer bench's 7 runs 123
min (134 cycles each, the logic co-simulated), the model bench's 4 runs 23 min, the carry bench's 4 runs 21 min,
qthresh's 4 runs 10 min, the logic's flow 4 min. A decision cost about 5.7 s of a core in run D (the trim bench
at tt: 312 s for 55 decisions; the tuning bench at tt: 1,873 s for 325), against 9.5 s in run A (533 s for 56
decisions of the trim bench at tt) and about 7 s alone on the machine then: no change since run A makes a cycle
cheaper, and what made run D's cycles cost less was not measured. The quantizer bench's cycles had cost twice the
decision benches' because ngspice tightens its truncation tolerance for the whole circuit once an XSPICE instance
is in it; the bench keeps the analog tolerance (design notes 23). The 30 minutes that R10 aims at and the 240
CPU-minutes wait on the cost of a cycle (the slice drawn again, R20, R26).

![the slice's layout](docs/plots/hauvra_slice_layout.png)

## Two commands

On a fresh machine with the tools below, from the repository's root:

    make sim     # the main job: the whole quantizer at typical, calibration acting, then the slow ramp
    make test    # the unit tests, then `signoff run` on every configuration in signoff/ (CI runs .ci/run)

`make sim` builds the netlists, the logic and the slice's layout, runs the quantizer bench at tt (nominal and the
three mismatch samples of ramp_tt) and prints its figures and the rows it judges. It exits non-zero while one of
those rows misses: today supply_current at tt, which is pending (run E). `make test` ends with signoff's verdict.
Only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending). Those rows still run, and the list prints with them.

**Tools it needs:**
- `signoff`, the machine's sign-off command. It runs the benches at every corner and holds each figure to the
  specification.
- ngspice 45 with d_cosim (ivlng), xschem, Icarus Verilog 13, Magic, Netgen, KLayout, and Python 3 with pytest.
- OpenROAD-flow-scripts under `FLOW_HOME`, with OpenROAD and Yosys (its read_slang) on the path, for the logic's flow.
- The SKY130 kit under `PDK_ROOT` (default /opt/pdk).

## How it works

- **hauvra_mux:** two transmission gates pass inp and inn to vip and vin. When `cal` rises, cross-coupled NOR gates
  open the pass gates before the tie gates join vip and vin to vcm (break-before-make). This keeps any input held
  on the pins out of the calibration.
- **hauvra_phasegen:** makes the comparator phases from the clock, by gate delays. Each edge is started by the edge
  before it, read back from the driven line. Clock high is the reset half: the source nodes s1 and s2 are
  precharged to vdd. In the compare half:
  - shift rises and the DACs step s1 and s2 down;
  - cmp_b joins them to the input pair;
  - dres releases the d nodes about 0.6 ns later, so that the input kick of seven pairs settles before
    integration.
  Its rst_b NAND reads the clk pin itself, and its rst_b and shift drivers are sized for the drawn slices'
  wiring (23 and 19 fF a slice, extracted, on top of the gates).
- **hauvra_stage1:** a pfet_01v8_lvt pair (4/1 um) with its source and n-well on s1, s2 integrates onto its d nodes
  through a transmission gate of lvt devices on its drain side, closed while cmp_b is low. No switch sits in the
  source path and there is no body effect, so the step's gain k is 0.99; with the switch open, the pair's own
  channel holds its drain at s, so no node floats between cycles. Five MIM units and the drawn wiring (16 fF) on
  each d node set the integration window and the noise. The side with more gate drive, or the higher source, rises first.
- **hauvra_latch:** NMOS inputs on d1 and d2 under a cross-coupled pair decide the comparison. Inverters and a NOR SR
  latch hold q through the reset half.
- **hauvra_dac:** 343 units of 1 x 1 um cap_mim_m3_1 on s: 63 in binary groups and 280 of Cfix. NAND(shift, b[k])
  drives each group's bottom plate. The code is one-sided: c > 0 steps s2 down and raises the threshold, c < 0 steps
  s1 down. The step is VDD/360, 5 mV at 1.8 V. Each NAND's b-gated devices are three times the shift-gated ones, so
  that an idle plate kicked by its neighbours is back at vdd before the stage integrates, and in its series pull-down
  the b-gated NMOS sits at the plate, so that a group turned off by a new code is cut from its plate at once. A half
  step, a 2.1 x 1 um unit in series with a 1.2 x 1 um unit driven by NAND(shift, h) (half a unit with the drawn
  middle plate's wiring; the plate is set to vdd while rst_b is low), serves the calibration. The array's two-row
  tile (`make tile`) gave the wire loads that the schematic carried until the slice was drawn.
- **The slice's layout:** design/layout/hauvra_slice.tcl draws the slice in Magic (`make layout`) from the cells'
  descriptions: the two DACs as one array of rows of one bottom plate each, s1's DAC and s2's mirrored, each strap
  over its own row, one spine a half, buses in met2 under their own plates, a ring of dummies on three sides, the
  half step's two rows between Cfix rows and its floating middle plate's drop beside its own plate's alone; the
  devices in one row mirrored about the slice's axis, the input pair as a common-centroid quad.
- **hauvra_cal:** searches sign and six bits for all seven comparators at once, taking a five-vote majority at each
  step. While it searches the six magnitude bits it holds a half step against the trim's direction (hp for a
  positive trim, hn for a negative one), so that the offset left once the half step is released at done lies
  within half a step, not a whole one. It then adds the nominal codes 10·(i-3), saturating and flagging any sum
  beyond +-63. Each q is captured in one flip-flop at the clock's rise and counted from it a cycle later (R15), so a
  step takes six cycles and calibration ends 45 clock cycles after the first clock rise that follows the release of
  reset.
- **The model** (hauvra/model.py): each comparator's threshold th0 + sgn(c)·(k±·ΔVs + k2±·ΔVs²), a k and k2 a side,
  its noise and its delay; seven of them calibrated with five noisy votes a step, then a full-scale sine near
  Nyquist for the SNDR. The model bench (benches/model.py) takes every parameter from its own runs on the extracted
  slice at the corner: each bit's source shift read on s1 and s2, bisections at 0, +-32, +-63, delays at three
  overdrives and the noise deck; it judges agreement at -48, -16, +16, +48, codes it did not fit.

| signal | direction | domain | description |
|---|---|---|---|
| inp, inn | in | analog, 0.3 V CM | differential input, through 1 kOhm |
| vcm | in | analog | common-mode level that the inputs are tied to during calibration |
| clk | in | 1.8 V logic | 100 MHz; high is the reset half |
| cal | in (from logic) | 1.8 V logic | 1: inputs tied to vcm |
| dp{i}_5..0, dn{i}_5..0 | in (from logic) | 1.8 V logic | trim bits of comparator i, MSB first |
| hp{i}, hn{i} | in (from logic) | 1.8 V logic | half steps of comparator i (s1 lowers, s2 raises the threshold); held only during the search |
| q0..q6 | out | 1.8 V logic | thermometer code; q_i = 1 when v(inp) - v(inn) > (i - 3)·VDD/36 |
| vdd, vss | supply | | 1.71 to 1.89 V |

## Repository

| folder | what |
|---|---|
| design/xschem | the five leaf cells as xschem schematics. Each is typed out by schgen.py from its description (CELL.cell), which holds the devices and the reason for each size |
| design/spice | hauvra_slice and hauvra_quantizer, hand-written SPICE above the leaf cells |
| design/layout | hauvra_slice.tcl (the slice in Magic), dac_tile.tcl (the array's two-row tile, extracted before the slice was drawn), render.py (the layout's picture) |
| rtl | hauvra_cal.sv (the calibration logic) and its wrapper for ngspice's d_cosim |
| flow | the logic's ORFS configuration (config.mk), its SDC, the repair after the clock tree, the timing session on the routed block (sta.tcl) and the one run script (run.sh, `make flow`) |
| benches | quantizer (deck with d_cosim), tuning, carry, trim, qthresh and model (Python command benches on the whole quantizer), noise (a .noise estimate), slice (the extracted slice alone), cal_rtl (the logic's self-checking bench and reset test in Icarus, cal_rtl_tb.sv, run by cal_rtl.py); design.toml with the step bench and the crossing corners, for design runs outside CI |
| hauvra | Python product code: the ngspice session, decisions in one running transient, the bisection, the two-sided line that places its brackets, the trim search, the ramp analysis and the comparator model |
| tests | pytest; tests/cases holds their inputs, tests/faults the planted faults |
| signoff | hauvra.toml (the whole quantizer), slice.toml (the drawn slice), the locked hauvra.limits.toml, and pending |
| docs | architecture, design memo, design notes, crossings, review table, plots |

The slice's figures come from its extracted layout; the phase generator, the mux and the logic are not drawn. The
noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.
