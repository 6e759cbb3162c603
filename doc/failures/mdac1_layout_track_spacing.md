# mdac1 layout: metal4 tracks refused by rounding

The first full build stopped with "no metal4 track between 155.015 and 164.945" while the
links of the slave switches were placed. The track bookkeeping refused any track less than
0.6 um from a taken one, and tracks stepped by 0.6 um came out 0.59999 um apart in floating
point, so only every second track was used and the slave cell ran out of height.

The test now allows 0.59 um. The 0.6 um pitch itself is kept, because a 0.29 um track with
its via pads needs 0.21 um of space (M4.b).
