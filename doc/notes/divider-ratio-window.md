# Ratio window of the divider testbench

The first divider testbench counted four output periods from the first output rising edge after 6 ns, against 128 input periods from the same time. That took 48 ns of transient and about 61 CPU seconds at tt. A shorter run of 32 ns with three output periods from 2 ns failed at ff, because there the first output edge after reset comes at 1.8 ns. The fourth edge after 2 ns then fell outside the run and the deck stopped on its missing-window check, as intended.

The first periods are also short by a fraction of a ps, because the HBTs settle thermally and the delay through the chain drifts. Measured from the first edges, the ratio read 31.9988 where the divider cannot give anything but 32.

The testbench now starts at the second output edge after reset (the first after 4 ns) and takes two output periods against the input edges in the same span, 64 periods. The run is 29 ns long. With circuits/c2c.sp it gave 31.9993, 31.9992 and 31.9993 at tt, ss and ff, and a single missed or extra input edge would move the figure by 0.5.
