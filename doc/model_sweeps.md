# Model sweeps

SNDR of the calibrated model, each run after its own power-up calibration. This page is written by scripts/model_sweeps.tcl (make model-sweeps) from the parameters of the tt run of the model bench (signoff sim signoff/naiadc.toml model --corner tt, commit 50b3ef9).

| Input (MHz) | SNDR (dB), -1 dBFS |
|---|---|
| 0.50 | 59.69 |
| 2.01 | 59.70 |
| 5.00 | 59.72 |
| 7.00 | 59.67 |
| 9.30 | 59.71 |

| Amplitude (dBFS) | SNDR (dB), 9.30 MHz |
|---|---|
| -20 | 40.76 |
| -10 | 50.78 |
| -6 | 54.72 |
| -3 | 57.76 |
| -1 | 59.71 |
| -0.5 | 60.09 |

| Seed | SNDR (dB), 9.30 MHz, -1 dBFS |
|---|---|
| 1 | 59.71 |
| 2 | 59.28 |
| 3 | 59.14 |
| 4 | 59.63 |
| 5 | 59.60 |
| 6 | 59.91 |
| 7 | 59.53 |
| 8 | 58.69 |
| 9 | 59.71 |
| 10 | 59.36 |
| 11 | 59.59 |
| 12 | 59.89 |
| 13 | 59.74 |
| 14 | 59.77 |
| 15 | 59.78 |
| 16 | 58.08 |
| 17 | 59.56 |
| 18 | 58.75 |
| 19 | 59.35 |
| 20 | 58.99 |

Lowest over the seeds: 58.08 dB.
