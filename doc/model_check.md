# Model check against the transfer bench

The column model (ferla/model.py) is fitted at each corner by the model bench, and CI compares it
with the held chain, whose transconductor inputs are driven directly. This check takes the model
through the column's holds as well and compares it with the transfer bench, which reads X and X0
from the column lines through the whole read sequence. You run it outside CI, one corner at a time:

    make model-check CORNER=tt

The check runs the model bench and the transfer bench side by side through `signoff sim`, and the
hold bench (benches/model/holds.sp) on the model bench's own corner header and cells. The hold bench
reads a few levels of X and X0 after two unjudged warm-up slots and records, just before the ADC
opens, the differential that each hold puts on its transconductor. A gain and an offset are fitted for each
path by least squares, input against the X or X0 level measured at the column, and the model's
output through those terms is compared with the transfer bench's output at each of its reads.
Errors are against the law X/(X+X0) of the column levels, in % of VFS. A positive difference means
that the model reads higher than the transistors. The files are written under build/model-check/,
and this page is written by scripts/model_check.py, one section a corner.

## tt, 3.3 V, 27 C

The largest difference is 0.286% FS, at X = 40.6% and X0 = 10.2% of full scale (read 21). Against the held chain over the transfer grid, the model bench gave 0.158% FS at this corner.

| read | X (% FS) | X0 (% FS) | transistors (% FS) | model (% FS) | difference (% FS) | ADC step (% FS) |
|---|---|---|---|---|---|---|
| 1 | 2.1 | 30.6 | +1.121 | +1.181 | +0.060 | -0.195 |
| 2 | 5.1 | 30.5 | +0.748 | +0.891 | +0.143 | -0.134 |
| 3 | 10.2 | 30.5 | +0.472 | +0.539 | +0.066 | -0.056 |
| 4 | 20.3 | 30.5 | +0.166 | +0.150 | -0.015 | +0.037 |
| 5 | 40.6 | 30.5 | -0.024 | -0.141 | -0.117 | +0.144 |
| 6 | 71.0 | 30.5 | -0.037 | -0.251 | -0.214 | +0.238 |
| 7 | 101.3 | 30.5 | -0.004 | -0.271 | -0.268 | +0.293 |
| 8 | 2.0 | 60.9 | +0.479 | +0.679 | +0.200 | -0.219 |
| 9 | 5.1 | 60.9 | +0.390 | +0.585 | +0.194 | -0.191 |
| 10 | 10.2 | 60.9 | +0.308 | +0.455 | +0.146 | -0.144 |
| 11 | 20.3 | 60.9 | +0.190 | +0.269 | +0.079 | -0.065 |
| 12 | 40.6 | 60.9 | +0.064 | +0.063 | -0.002 | +0.034 |
| 13 | 71.0 | 60.9 | +0.016 | -0.073 | -0.089 | +0.122 |
| 14 | 101.3 | 60.9 | +0.034 | -0.131 | -0.165 | +0.182 |
| 15 | 2.0 | 10.2 | +2.114 | +2.304 | +0.190 | -0.067 |
| 16 | 5.1 | 10.2 | +0.900 | +0.921 | +0.020 | +0.004 |
| 17 | 10.2 | 10.2 | -0.010 | -0.034 | -0.024 | +0.097 |
| 18 | 15.3 | 10.2 | -0.270 | -0.393 | -0.123 | +0.158 |
| 19 | 20.3 | 10.2 | -0.355 | -0.542 | -0.186 | +0.204 |
| 20 | 30.5 | 10.2 | -0.393 | -0.623 | -0.230 | +0.268 |
| 21 | 40.6 | 10.2 | -0.328 | -0.614 | -0.286 | +0.310 |

The hold terms fitted from the hold bench are:

| path | gain | offset (mV) | worst residual (mV) | column levels (% FS) |
|---|---|---|---|---|
| X | 0.9444 | +3.02 | 0.02 | 0, 5, 20, 51, 101 |
| X0 | 0.9437 | +2.99 | 0.29 | 10, 30, 61 |

At the transfer bench's own reads, the fitted holds lie within 0.41 mV (X) and 0.57 mV (X0) of the inputs that it recorded. Given those recorded inputs in place of the hold terms, the model differs from the transistors by at most 0.267% FS.

The model gives OUT, while the transfer bench reads the ADC's 2 pF after its sampling switch has opened. The ADC step column is the sample less the ADC node 20 ns before the switch opens. It runs from -0.219 to +0.310% FS. Without that step, the largest difference is 0.135% FS, at read 1 (X = 2.1%, X0 = 30.6%), where the ADC node still moved by -0.007% FS over the last 80 ns before the switch opened.

Run: `make model-check CORNER=tt` at commit 817a6f2 (2026-12-23), on 2026-12-23, in 12 minutes.

## ss_cold, 3 V, -40 C

The largest difference is 0.406% FS, at X = 2.1% and X0 = 30.5% of full scale (read 1). Against the held chain over the transfer grid, the model bench gave 0.051% FS at this corner.

| read | X (% FS) | X0 (% FS) | transistors (% FS) | model (% FS) | difference (% FS) | ADC step (% FS) |
|---|---|---|---|---|---|---|
| 1 | 2.1 | 30.5 | +1.192 | +0.785 | -0.406 | -0.117 |
| 2 | 5.1 | 30.3 | +0.524 | +0.588 | +0.064 | -0.079 |
| 3 | 10.1 | 30.3 | +0.319 | +0.345 | +0.026 | -0.017 |
| 4 | 20.2 | 30.3 | +0.122 | +0.076 | -0.046 | +0.065 |
| 5 | 40.4 | 30.3 | +0.011 | -0.130 | -0.141 | +0.168 |
| 6 | 70.6 | 30.3 | +0.018 | -0.212 | -0.230 | +0.245 |
| 7 | 100.6 | 30.3 | +0.052 | -0.230 | -0.282 | +0.284 |
| 8 | 2.0 | 60.5 | +0.347 | +0.450 | +0.103 | -0.129 |
| 9 | 5.1 | 60.5 | +0.277 | +0.383 | +0.106 | -0.117 |
| 10 | 10.1 | 60.5 | +0.206 | +0.291 | +0.085 | -0.081 |
| 11 | 20.2 | 60.5 | +0.120 | +0.159 | +0.039 | -0.018 |
| 12 | 40.4 | 60.5 | +0.047 | +0.011 | -0.036 | +0.064 |
| 13 | 70.6 | 60.5 | +0.035 | -0.089 | -0.124 | +0.148 |
| 14 | 100.6 | 60.5 | +0.066 | -0.133 | -0.199 | +0.202 |
| 15 | 2.0 | 10.1 | +1.407 | +1.571 | +0.163 | +0.001 |
| 16 | 5.1 | 10.1 | +0.672 | +0.626 | -0.046 | +0.029 |
| 17 | 10.1 | 10.1 | +0.048 | -0.028 | -0.076 | +0.124 |
| 18 | 15.2 | 10.1 | -0.152 | -0.277 | -0.124 | +0.185 |
| 19 | 20.2 | 10.1 | -0.213 | -0.382 | -0.169 | +0.225 |
| 20 | 30.3 | 10.1 | -0.204 | -0.445 | -0.241 | +0.272 |
| 21 | 40.4 | 10.1 | -0.155 | -0.445 | -0.290 | +0.301 |

The hold terms fitted from the hold bench are:

| path | gain | offset (mV) | worst residual (mV) | column levels (% FS) |
|---|---|---|---|---|
| X | 0.9493 | +1.63 | 0.12 | 0, 5, 20, 50, 101 |
| X0 | 0.9493 | +1.49 | 0.34 | 10, 30, 61 |

At the transfer bench's own reads, the fitted holds lie within 1.52 mV (X) and 1.50 mV (X0) of the inputs that it recorded. Given those recorded inputs in place of the hold terms, the model differs from the transistors by at most 0.278% FS.

The model gives OUT, while the transfer bench reads the ADC's 2 pF after its sampling switch has opened. The ADC step column is the sample less the ADC node 20 ns before the switch opens. It runs from -0.129 to +0.301% FS. Without that step, the largest difference is 0.523% FS, at read 1 (X = 2.1%, X0 = 30.5%), where the ADC node still moved by +0.007% FS over the last 80 ns before the switch opened.

Run: `make model-check CORNER=ss_cold` at commit 817a6f2 (2026-12-23), on 2026-12-23, in 12 minutes.

## ff_hot, 3.6 V, 105 C

The largest difference is 0.733% FS, at X = 2.0% and X0 = 10.2% of full scale (read 15). Against the held chain over the transfer grid, the model bench gave 0.307% FS at this corner.

| read | X (% FS) | X0 (% FS) | transistors (% FS) | model (% FS) | difference (% FS) | ADC step (% FS) |
|---|---|---|---|---|---|---|
| 1 | 2.1 | 30.7 | +1.169 | +1.623 | +0.453 | -0.277 |
| 2 | 5.1 | 30.6 | +0.849 | +1.239 | +0.390 | -0.155 |
| 3 | 10.2 | 30.6 | +0.632 | +0.780 | +0.148 | -0.067 |
| 4 | 20.4 | 30.6 | +0.295 | +0.281 | -0.013 | +0.018 |
| 5 | 40.8 | 30.6 | +0.006 | -0.078 | -0.084 | +0.127 |
| 6 | 71.4 | 30.6 | -0.043 | -0.199 | -0.156 | +0.227 |
| 7 | 101.8 | 30.6 | +0.016 | -0.210 | -0.226 | +0.285 |
| 8 | 2.0 | 61.2 | +0.534 | +0.941 | +0.408 | -0.315 |
| 9 | 5.1 | 61.2 | +0.454 | +0.819 | +0.365 | -0.250 |
| 10 | 10.2 | 61.2 | +0.431 | +0.653 | +0.222 | -0.194 |
| 11 | 20.4 | 61.2 | +0.320 | +0.418 | +0.099 | -0.116 |
| 12 | 40.8 | 61.2 | +0.154 | +0.164 | +0.011 | +0.001 |
| 13 | 71.4 | 61.2 | +0.079 | +0.008 | -0.072 | +0.105 |
| 14 | 101.8 | 61.2 | +0.094 | -0.052 | -0.146 | +0.168 |
| 15 | 2.0 | 10.2 | +2.366 | +3.100 | +0.733 | -0.196 |
| 16 | 5.1 | 10.2 | +0.812 | +1.290 | +0.477 | -0.004 |
| 17 | 10.2 | 10.2 | +0.022 | +0.046 | +0.024 | +0.078 |
| 18 | 15.3 | 10.2 | -0.311 | -0.417 | -0.106 | +0.108 |
| 19 | 20.4 | 10.2 | -0.451 | -0.603 | -0.152 | +0.144 |
| 20 | 30.6 | 10.2 | -0.519 | -0.693 | -0.174 | +0.213 |
| 21 | 40.8 | 10.2 | -0.469 | -0.670 | -0.201 | +0.265 |

The hold terms fitted from the hold bench are:

| path | gain | offset (mV) | worst residual (mV) | column levels (% FS) |
|---|---|---|---|---|
| X | 0.9381 | +4.48 | 0.22 | 0, 5, 20, 51, 102 |
| X0 | 0.9379 | +4.46 | 0.38 | 10, 31, 61 |

At the transfer bench's own reads, the fitted holds lie within 0.20 mV (X) and 0.41 mV (X0) of the inputs that it recorded. Given those recorded inputs in place of the hold terms, the model differs from the transistors by at most 0.712% FS.

The model gives OUT, while the transfer bench reads the ADC's 2 pF after its sampling switch has opened. The ADC step column is the sample less the ADC node 20 ns before the switch opens. It runs from -0.315 to +0.285% FS. Without that step, the largest difference is 0.537% FS, at read 15 (X = 2.0%, X0 = 10.2%), where the ADC node still moved by -0.335% FS over the last 80 ns before the switch opened.

Run: `make model-check CORNER=ff_hot` at commit 817a6f2 (2026-12-23), on 2026-12-23, in 9 minutes.
