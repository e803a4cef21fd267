# Model check against the transfer bench

The column model (ferla/model.py) is fitted at each corner by the model bench, and CI compares it
with the held chain, whose transconductor inputs are driven directly. This check takes the model
through the column's holds as well and compares it with the transfer bench, which reads X and X0
from the column lines through the whole read sequence. You run it outside CI, one corner at a time:

    make model-check CORNER=tt

The check runs the model bench and the transfer bench side by side through `signoff sim`, and the
hold bench (benches/model/holds.sp) on the model bench's own corner header and cells. The hold bench
reads a few levels of X and X0 after an unjudged warm-up slot and records, just before the ADC
opens, the differential that each hold puts on its transconductor. A gain and an offset are fitted for each
path by least squares, input against the X or X0 level measured at the column, and the model's
output through those terms is compared with the transfer bench's output at each of its reads.
Errors are against the law X/(X+X0) of the column levels, in % of VFS. A positive difference means
that the model reads higher than the transistors. The files are written under build/model-check/,
and this page is written by scripts/model_check.py, one section a corner.

## tt, 3.3 V, 27 C

The largest difference is 0.322% FS, at X = 2.0% and X0 = 10.2% of full scale (read 15). Against the held chain over the transfer grid, the model bench gave 0.158% FS at this corner.

| read | X (% FS) | X0 (% FS) | transistors (% FS) | model (% FS) | difference (% FS) | ADC step (% FS) |
|---|---|---|---|---|---|---|
| 1 | 2.1 | 30.6 | +1.121 | +1.243 | +0.122 | -0.195 |
| 2 | 5.1 | 30.5 | +0.748 | +0.939 | +0.191 | -0.134 |
| 3 | 10.2 | 30.5 | +0.472 | +0.568 | +0.096 | -0.056 |
| 4 | 20.3 | 30.5 | +0.166 | +0.161 | -0.005 | +0.037 |
| 5 | 40.6 | 30.5 | -0.024 | -0.145 | -0.121 | +0.144 |
| 6 | 71.0 | 30.5 | -0.037 | -0.260 | -0.223 | +0.238 |
| 7 | 101.3 | 30.5 | -0.004 | -0.281 | -0.277 | +0.293 |
| 8 | 2.0 | 60.9 | +0.479 | +0.714 | +0.235 | -0.219 |
| 9 | 5.1 | 60.9 | +0.390 | +0.614 | +0.223 | -0.191 |
| 10 | 10.2 | 60.9 | +0.308 | +0.476 | +0.168 | -0.144 |
| 11 | 20.3 | 60.9 | +0.190 | +0.280 | +0.090 | -0.065 |
| 12 | 40.6 | 60.9 | +0.064 | +0.062 | -0.002 | +0.034 |
| 13 | 71.0 | 60.9 | +0.016 | -0.080 | -0.095 | +0.122 |
| 14 | 101.3 | 60.9 | +0.034 | -0.140 | -0.174 | +0.182 |
| 15 | 2.0 | 10.2 | +2.114 | +2.436 | +0.322 | -0.067 |
| 16 | 5.1 | 10.2 | +0.900 | +0.991 | +0.090 | +0.004 |
| 17 | 10.2 | 10.2 | -0.010 | -0.010 | +0.000 | +0.097 |
| 18 | 15.3 | 10.2 | -0.270 | -0.388 | -0.118 | +0.158 |
| 19 | 20.3 | 10.2 | -0.355 | -0.545 | -0.190 | +0.204 |
| 20 | 30.5 | 10.2 | -0.393 | -0.633 | -0.240 | +0.268 |
| 21 | 40.6 | 10.2 | -0.328 | -0.627 | -0.299 | +0.310 |

The hold terms fitted from the hold bench are:

| path | gain | offset (mV) | worst residual (mV) | column levels (% FS) |
|---|---|---|---|---|
| X | 0.9441 | +3.21 | 0.24 | 0, 20, 51, 101 |
| X0 | 0.9438 | +3.06 | 0.51 | 10, 30, 31, 61 |

At the transfer bench's own reads, the fitted holds lie within 0.23 mV (X) and 0.46 mV (X0) of the inputs that it recorded. Given those recorded inputs in place of the hold terms, the model differs from the transistors by at most 0.267% FS.

The model gives OUT, while the transfer bench reads the ADC's 2 pF after its sampling switch has opened. The ADC step column is the sample less the ADC node 20 ns before the switch opens. It runs from -0.219 to +0.310% FS. Without that step, the largest difference is 0.255% FS, at read 15 (X = 2.0%, X0 = 10.2%), where the ADC node still moved by +0.327% FS over the last 80 ns before the switch opened.

Run: `make model-check CORNER=tt` at commit d3e589f (2026-12-23), on 2026-12-23, in 12 minutes.
