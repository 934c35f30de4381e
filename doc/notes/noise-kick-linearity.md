# Linearity of the buffer kicks at ff

Every kicked node of the noise bench has one index kicked again at twice the charge, and the bench fails when that kick's sensitivity departs from the single kicks at its own tau by more than 20 %. The stage and the combiner stayed within 9 % at every corner. The output buffer did not at ff.

| Attempt | Buffer kick, doubled index | tt | ss | ff |
|---|---|---|---|---|
| 1 | 2 fC, index 4 (tau near 16 ps) | 13 % | 6.2 % | 29.8 % |
| 2 | 1 fC, index 4 | | | 36.4 % |
| 3 | 1 fC, index 2 (tau near 5 ps) | | | 20.6 % |
| 4 | 0.5 fC, index 2 | | | 29.4 % |
| 5 | 0.5 fC, index 2, buffer kick a period after the combiner kick | | | 29.5 % |
| 6 | as 5, time points every 2.5 ps around the combiner and buffer edges | | 1.38 % | 2.55 % |
| 7 | as 5, time points every 2.5 ps around the buffer edge only | 1.92 % | 1.32 % | 3.23 % |

The first tt figure compares the two kicks at the same index. Every later one compares the doubled kick with the single kicks interpolated at its own tau, because at ss the combiner read 21.4 % at the same index only since its crossing had drifted by 5.6 ps between the two kicks.

The buffer's shift did not scale with the charge. At ff and index 2 it read −0.70, −0.97 and −1.53 ps for 0.5, 1 and 2 fC over attempts 3 and 4, a straight line that misses the origin by about 0.4 ps. Two causes were looked at.

- The combiner kick of the same period. Attempt 5 moved the buffer kick into the next period and read it against the same edge two periods before and one after. The clean periods then show no trace of the combiner kick, but the figure did not move.
- The crossing of the buffer's edge. At ff that edge is fast, and with the deck's 10 ps step the cubic and the linear interpolation of the same crossings differ by 0.1 to 0.2 ps, which is as large as the offset. Attempt 6 places time points every 2.5 ps within 15 ps of every combiner and buffer edge of the run, through a PWL source at 0 V on a node of its own, and that fixed it.

The combiner did not need the time points, so attempt 7 keeps them around the buffer edge alone. They took the kick run at tt from 72 to 98 CPU s. Attempt 7 is the bench as it stands.

Runs: `signoff sim signoff/titdll.toml noise --corner CORNER --out build/noise/CORNER` with the bench as it stood at each attempt. Extraction.
