# Lag of the delay behind the vctrl ramp

The bias path from vctrl to the load gates has a group delay of 1.5 to 2.5 ns at tt (.ac of the gate node against vctrl). With the first bench, a single ramp from 0 to vdd in 80 ns, the measured delay curve sat about 30 mV to the right of the static one. A ramp slow enough to make that negligible would have taken several CPU minutes a band.

The ramp now goes down from vdd to 0 and back up at the same rate. The lag moves the two halves by the same voltage in opposite senses, so the bench finds the shift that lays them on each other and takes their mean.

For band 3 at tt in the final line, ramps of 40 and 16 ns gave these delays.

| vctrl (V) | 40 ns ramp (ps) | 16 ns ramp (ps) |
|---|---|---|
| 0 | 1534.9 | 1532.2 |
| 0.430 (vwlo) | 1442.2 | 1436.4 |
| 0.600 (vmid) | 1256.3 | 1260.3 |
| 0.775 (vwhi) | 1109.8 | 1119.3 |
| 1.2 | 1057.3 | 1055.9 |

The bench runs each half of the ramp over 13 reference periods (16.25 ns in band 3), which keeps it near 5 CPU minutes a corner. The residual error, up to 0.9 % at vwhi, narrows each band inside the window, so it lowers the overlap and raises f_low and lowers f_high slightly, never in the direction that would flatter a row.

KLU cut the time of each ramp run by a third with identical results, and the decks use it.
