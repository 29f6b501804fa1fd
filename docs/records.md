# Hauvra: the model's long records

Made by `make records` (benches/records.py) from the model bench's fitted parameters of run D, on the
model (not the transistors); a generated file. The model's seven comparators at each corner are copies of the
one fitted there, so no mismatch enters: these are the statistics of the noise, the DAC's steps and the search.
Calibration: 1000 seeds; linearity: 100 seeds of a ramp of 100 samples a code; spectrum:
65536 samples, 32749 cycles.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| residual_mean_steps | -0.2878 | -0.385 | -0.2629 | -0.3005 |
| residual_std_steps | 0.04664 | 0.06664 | 0.01776 | 0.1133 |
| residual_worst_steps | 0.7186 | 0.5985 | 0.7874 | 0.6309 |
| within_half_step | 0.9979 | 0.9954 | 0.9997 | 0.9854 |
| error_median_mv | 2.271 | 4.401 | 2.85 | 10.13 |
| error_worst_mv | 3.852 | 5.332 | 5.189 | 12.09 |
| within_12mv | 1 | 1 | 1 | 0.985 |
| dnl_worst_lsb | 0.099 | 0.08899 | 0.09121 | 0.1991 |
| inl_worst_lsb | 0.06785 | 0.1079 | 0.08343 | 0.2169 |
| missing_transitions | 0 | 0 | 0 | 0 |
| sndr_db | 19.47 | 19.25 | 19.58 | 18.68 |
| sfdr_db | 26.78 | 25.39 | 27.65 | 23.07 |

Failures (a comparator outside half a step, a quantizer over 12 mV, a missing transition, SNDR under
17.5 dB): tt: within_half_step = 0.9979; ss_cold: within_half_step = 0.9954; ss_hot: within_half_step = 0.9997; ff_cold: within_half_step = 0.9854; ff_cold: within_12mv = 0.985
