# Stage-1 settling with 1.5 times the stage-1 bias

Design change: bias_gen's stage-1 output sink from 8 um to 12 um (30 uA instead of 20 uA
into the stage-1 OTA, its boosters and its replica), everything else as in the first record.
The loop bench on the extracted mdac1 then gave 90.1 deg (tt) and 88.0 deg (ff_cold), inner
loops 65.6 and 64.1 deg, output common mode 4.8 and 3.6 mV from VCM.

Figure: error_pct_fs 0.0119 % at ss_cold (early -284.79 mV, final -284.88 mV), `signoff sim signoff/naiadc.toml mdac1_settle --corner ss_cold` run of the circuits of b77d8dd with this change, in 1693 s of CPU. The change was not kept in this landing. With 30 uA every sweep of the loop bench needed
source stepping for its operating point at ss_hot on the extracted mdac1 (about 30 minutes of
CPU for the bench at that corner, against 2 to 7 minutes on 20 uA), which the CI run could
not afford beside the converter, and the converter itself was never run on it.
