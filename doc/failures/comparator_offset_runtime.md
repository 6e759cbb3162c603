# Comparator offset testbench: a 1 mV staircase was too slow

The first offset testbench stepped the differential input by 1 mV per conversion. With
the real clock generator and bootstrap drivers in the deck, ngspice needed about 0.16 s
per ns of simulated time, so a staircase covering +-40 mV (80 conversions, 4 us) would
have taken about 11 minutes per mismatch sample and over five hours for 30 samples. The
default time step of 20 ps had made it four times slower still.

The testbench now moves the input by a successive approximation in the bench itself: the
step is 32 mV, halved at every conversion down to 0.25 mV, and its sign follows outp. Eight
conversions find the trip point to within 0.25 mV, and two more give the decision time at
about 1 mV overdrive. One sample takes about 90 s at tt.
