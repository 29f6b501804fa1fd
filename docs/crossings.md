# Hauvra: crossings

The crossings that the specification's ranges allow beyond the sign-off's four corners, each block's shortest bench
once, outside CI: `make crossings` (benches/design.toml): the step bench (stage, latch, DACs: normalised step and
memory), the quantizer bench (mux, phase generator and logic: the ramp and the supply current) and the noise bench,
at

| corner | process | vdd | temp | R, C |
|---|---|---|---|---|
| x_ss_cold_hv | ss | 1.89 V | -40 C | high |
| x_ff_hot_lv | ff | 1.71 V | 85 C | low |
| x_ss_lowrc | ss | 1.71 V | -40 C | low |
| x_ff_highrc | ff | 1.89 V | -40 C | high |

**State: not run to the end.** The run was started once on the schematic of this change and stopped before any
bench finished, to free the machine for the sign-off run; no result is recorded here, and the item stands in
signoff/pending (crossings).
