# Lock band ramp at the ends of the reference range

The reference sweep can place the lock point in two ways. The loop bench's way is a vctrl ramp of the lock
band on the line view at the loop's reference. The combiner bench's way is a few runs at a fixed vctrl on
the whole extracted line_combiner, moved along the secant until the line reads one period. At tt the two
agree within 6 mV at 780, 800 and 820 MHz and differ by 66 mV at 760 MHz and 45 mV at 840 MHz.

| Reference (MHz) | Band | Lag fit, rising and falling edges (V) | Lock on the ramp (V) | Lock at a fixed vctrl (V) |
|---|---|---|---|---|
| 760 | 2 | 0.310, 0.310 | 0.752 | 0.686 |
| 780 | 3 | 0.087, 0.134 | 0.605 | 0.608 |
| 800 | 3 | 0.081, 0.140 | 0.627 | 0.630 |
| 820 | 3 | 0.071, 0.146 | 0.646 | 0.652 |
| 840 | 3 | 0.302, 0.268 | 0.720 | 0.675 |

The lock points come from `make sweep-reference CORNER=tt` (extraction). The lag fits were read again from the
ramps of that run with line::samples and line::lag of benches/line.tcl, without the loop bench's floor below
a gap, which at 840 MHz lowers the largest of them to 0.294 V.

## Cause

The ramp rests vctrl at 0 V for three periods before its rising half. A slow band stops passing the
reference there (band 2 below 0.198 V at 760 MHz), and the rising half that follows does not lie on the
static curve. At 760 MHz it reads 4562 ps at 0.5 V in band 2, where the falling half reads 1397 ps. At
840 MHz it stays between 1199 and 1231 ps from 0.5 to 0.75 V in band 3, where the falling half falls from
1245 to 1123 ps. The lag fit then runs to the 0.30 V top of its scan, and the rising-edge curve, which is the
mean of both halves moved by that lag, is off by tens of mV. At ff the same happens to band 1 at 760 MHz
(lag fit 0.31 V), which the search picks there.

## What the sweep does

The runs at a fixed vctrl measure the line directly and agree with the ramp wherever its lag fit is normal,
so the sweep takes its lock point from them. It treats a ramp whose lag fit exceeds 0.25 V as unsound. That
limit is nearly three times the 90 mV by which the bias path lags a ramp, and the sound ramps of the sweep
fit 0.07 to 0.16 V. An unsound ramp gives no lock point and no band step, and the fixed-vctrl runs start in
its band at vmid. Where the last ramp is sound and in the band of lock, the two lock points must agree within
20 mV, or the point fails as undecided. The table of each corner lists every ramp with its lag fit.

The loop bench runs only at 800 MHz, where its ramp is sound. A ramp whose rising half starts above the
band's floor, or a lock curve from the falling half alone, would remove the fault. That change belongs to the
loop bench.
