# Loop bandwidth at the window edges at the crossings

The fit bench holds the loop bandwidth to 8 to 20 MHz at the lock points of 760, 800 and 840 MHz (row bandwidth) and at vwlo, vmid and vwhi of every band in use (row bandwidth_window). At the crossings the lock points pass everywhere, and the window edges miss at the slow and cold crossing and at slow passives with fast transistors. The line is the extraction's line view, and the pump and bias are schematics.

Command: `signoff sim benches/crossings.toml fit --corner CORNER --out build/crossings/CORNER/fit -j 1`

| Crossing | Bands in use | bandwidth (MHz) | bandwidth_window (MHz) | Status | CPU (s) |
|---|---|---|---|---|---|
| slow_cold | 4, 5 | 8.12 to 9.13 | 5.12 to 9.26 | window missed, 4 of 6 points | 87 |
| fast_hot_low | 2, 3 | 15.79 to 17.26 | 8.84 to 17.09 | met | 59 |
| slow_passives | 3, 4 | 10.91 to 12.17 | 6.61 to 12.56 | window missed, 2 of 6 points | 130 |
| fast_passives | 3, 4 | 13.84 to 15.47 | 9.89 to 16.05 | met | 198 |

## Where it misses

The points below the limit, from the bench's own table:

| Crossing | Point | vctrl (V) | K (ns/V) | ibias (µA) | I_up (µA) | Bandwidth (MHz) |
|---|---|---|---|---|---|---|
| slow_cold | band 4, vwlo | 0.460 | 0.799 | 96.2 | 96.3 | 5.12 |
| slow_cold | band 5, vwlo | 0.460 | 0.798 | 105.6 | 104.9 | 5.99 |
| slow_cold | band 4, vwhi | 0.725 | 0.656 | 141.9 | 140.7 | 7.36 |
| slow_cold | band 5, vwhi | 0.725 | 0.564 | 155.8 | 153.0 | 7.43 |
| slow_passives | band 3, vwlo | 0.425 | 0.808 | 113.2 | 129.6 | 6.61 |
| slow_passives | band 4, vwlo | 0.425 | 0.753 | 125.5 | 142.1 | 7.35 |

This is the miss that `signoff/pending` already lists at ss (4.84 to 9.68 MHz) for bandwidth_window, seen at two more corners. The line gain falls towards both window edges as the v2i compresses, and the pump current follows ibias, which is lowest at vwlo. With ss MOS the pump copies ibias 0.98 to 1.00 times at slow_cold, against 1.09 to 1.21 with ff MOS at slow_passives and fast_hot_low, so the slow and cold crossing is the worst point found so far, 5.12 MHz. The slow_passives miss at 27 °C shows that the high rppd and MIM alone take the window edges below 8 MHz, with fast transistors.

At slow_cold the lowest lock-point figure is 8.12 MHz at 760 MHz, 0.12 MHz inside the limit.

## Status

No attempt was made here, since the fix is that of the ss miss (a pump that copies ibias 1:1 at every corner, then a linear v2i, as the pending row says). Both crossings should be added to the cases that the next attempt is checked against.
