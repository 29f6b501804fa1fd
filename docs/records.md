# Hauvra: the model's long records

Made by `make records` (benches/records.py) from the model bench's fitted parameters of run A, on the
model (not the transistors); a generated file. The model's seven comparators at each corner are copies of the
one fitted there, so no mismatch enters: these are the statistics of the noise, the DAC's steps and the search.
Calibration: 1000 seeds; linearity: 100 seeds of a ramp of 100 samples a code; spectrum:
65536 samples, 32749 cycles.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| residual_mean_steps | -0.2891 | -0.3883 | -0.2629 | -0.3118 |
| residual_std_steps | 0.02991 | 0.03385 | 0.018 | 0.04947 |
| residual_worst_steps | 0.7321 | 0.6123 | 0.8021 | 0.6626 |
| within_half_step | 0.9991 | 0.9989 | 0.9997 | 0.9974 |
| error_median_mv | 2.371 | 4.108 | 3.695 | 7.018 |
| error_worst_mv | 4.376 | 4.857 | 6.052 | 10.67 |
| within_12mv | 1 | 1 | 1 | 1 |
| dnl_worst_lsb | 0.06118 | 0.05895 | 0.09121 | 0.134 |
| inl_worst_lsb | 0.0634 | 0.09789 | 0.1034 | 0.1568 |
| missing_transitions | 0 | 0 | 0 | 0 |
| sndr_db | 19.53 | 19.32 | 19.64 | 18.92 |
| sfdr_db | 27.21 | 25.79 | 28.02 | 23.97 |

Failures (a comparator outside half a step, a quantizer over 12 mV, a missing transition, SNDR under
17.5 dB): tt: within_half_step = 0.9991; ss_cold: within_half_step = 0.9989; ss_hot: within_half_step = 0.9997; ff_cold: within_half_step = 0.9974
