# Sample 6: where the line's duty error comes from

Mismatch sample 6 of the combiner bench finds no lock band at tt, ss or ff. Its line from t0 to t8 reads about 1088 ps against the 1250 ps period. We traced the tap duties of that sample at the lock point of the run without mismatch, so that both runs see the same band and vctrl.

The figures come from `signoff sim signoff/titdll.toml combiner --corner tt --samples 6` on the extracted line_combiner. The bench prints tap_duty_t0_pct to tap_duty_t8_pct for the lock run of each locked sample and for the closest search run of a sample without lock (combiner-bench-time.md). At tt both runs below are the 4x deck in band 4 at 0.547 V, measured over the window from 5 to 7.9 ns. The rise and fall delays of each stage were read from the same runs' saved taps, with sample 6's run repeated by hand from its own header.

## Tap duties at tt

The high time that a stage adds is the change of tap duty over that stage, in ps of the 1250 ps period.

| Tap | Duty, no mismatch (%) | Duty, sample 6 (%) | Added by the stage, no mismatch (ps) | Added by the stage, sample 6 (ps) | Rise delay, sample 6 (ps) | Fall delay, sample 6 (ps) |
|---|---|---|---|---|---|---|
| t0 | 50.76 | 51.29 | | | | |
| t1 | 50.99 | 51.30 | 2.9 | 0.0 | 156.7 | 156.7 |
| t2 | 51.25 | 53.65 | 3.3 | 29.5 | 140.4 | 169.7 |
| t3 | 51.52 | 54.61 | 3.3 | 12.0 | 146.5 | 158.4 |
| t4 | 51.87 | 56.80 | 4.5 | 27.3 | 138.8 | 166.1 |
| t5 | 52.35 | 59.37 | 5.9 | 32.2 | 137.7 | 170.0 |
| t6 | 52.90 | 62.84 | 6.9 | 43.3 | 130.3 | 173.7 |
| t7 | 53.61 | 65.86 | 8.9 | 37.8 | 132.3 | 170.3 |
| t8 | 54.45 | 72.74 | 10.5 | 86.0 | 105.4 | 190.3 |

Without mismatch every stage adds high time, and the amount grows along the line. The duty error of each tap is 1.21 to 1.30 times that of the tap before (1.25 on average). This is the line's memory. A stage whose output does not settle within half a period passes on its input's duty error with gain.

The rise delays of sample 6 sum to 1088 ps, against 1250 ps without mismatch. Each stage's growing high time pulls its rising crossing early and pushes its falling crossing late. Stage 8 alone takes 51 ps off the rising delay.

## Offset of each stage

To separate what each stage adds from what it passes on, we took the memory gain of 1.25 a stage from the run without mismatch and subtracted 1.25 times the incoming duty error from each tap's error, in both runs. The remainder of sample 6 less that of the run without mismatch is the stage's own share. It is an estimate, because the gain need not stay the same at duty errors of 10 % and more.

| Stage | Own share of the high time (ps) | As an input offset at the tap's edge (mV) |
|---|---|---|
| st1 | −4.5 | −1.8 |
| st2 | +25.3 | +9.9 |
| st3 | +1.2 | +0.5 |
| st4 | +13.3 | +5.2 |
| st5 | +11.0 | +4.3 |
| st6 | +14.7 | +5.7 |
| st7 | −1.9 | −0.7 |
| st8 | +37.6 | +13.5 |

The offset column takes half the share, since an offset moves the rising and the falling crossing apart, times the differential slope at the rising crossing. Sample 6's taps rise at 0.77 to 0.79 mV/ps at t1, t2 and t4 and at 0.72 mV/ps at t8, so the table takes 0.78 mV/ps and 0.72 mV/ps at t8. Without mismatch the taps rise at 0.82 to 0.87 mV/ps.

Two stages carry most of it. Stage 2 and stage 8 act like offsets of 10 and 13.5 mV, about three times the 3.7 mV sigma of a pair of single instances. Stages 4 to 6 add about 5 mV each, all with the same sign. The memory then multiplies what stage 2 started by about 1.25 in each of the six stages after it.

## Bands and corners

At tt the search saw 1088.0 ps in band 4 at 0.547 V and 1079.9 ps in band 3 at 0.65 V, and band 3 passed no edge at 0.48 V. A slower setting did not lengthen this line. We expect that the stages then settle less and the memory grows, but we did not trace the taps at those points. The other corners behave alike. Each run below is the closest run of the search, at the lock point without mismatch.

| Corner | Band, vctrl | Line (ps) | Other runs of the search | Tap duty t0 to t8 (%) |
|---|---|---|---|---|
| tt | 4, 0.547 V | 1088.0 | 1079.9 ps in band 3 at 0.65 V, no edge in band 3 at 0.48 V | 51.29, 51.30, 53.65, 54.61, 56.80, 59.37, 62.84, 65.86, 72.74 |
| ss | 5, 0.6375 V | 1087.4 | no edge in band 5 at 0.387 V, 1058.1 and 1075.9 ps in band 6 | 51.33, 51.35, 53.78, 54.69, 56.96, 59.55, 63.17, 66.33, 73.60 |
| ff | 2, 0.5977 V | 1086.0 | no edge in band 2 at 0.463 V, 990.4 ps in band 3 at 0.65 V | 51.30, 51.28, 53.53, 54.50, 56.52, 58.98, 62.13, 64.82, 70.96 |

The tap duties agree within 2 % at every tap, so the offsets hardly depend on the corner. The runs at ss and ff are `signoff sim signoff/titdll.toml combiner --corner ss --samples 6` and the same at ff.

## What follows

A line that holds one period in this sample needs stages that settle, or a third of the offset in stage 2 and stage 8. Parallel pair instances average the kit's area draw (combiner-mismatch.md), and a stage that settles within half a period does not multiply what the stages before it left.
