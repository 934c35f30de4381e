# Operating point and start-up runs that did not converge

Every operating point of the line needs gmin stepping, because plain Newton iterations from zero drive the self-heating node of some npn13G2 to a non-finite value ("the temperature limiting function received NaN"). At tt this costs about 1400 iterations and converges. In a run of the bandwidth deck over all 24 band and vctrl points at ff, the point of band 1 at vmid failed in dynamic gmin, true gmin and source stepping, and ngspice went on with the previous solution, so the .ac result of that point silently repeated the one before it.

Every deck of the line bench now sets `option rshunt=1e12`, which gives each node a 1 Tohm path to ground. That point then converged in 1314 iterations, the 24-point runs at tt, ss and ff gave the same bandwidths as before, and the bench treats "could not be simulated" and a failed stepping mode as a failed run, so a stale solution cannot pass unnoticed.

The start-up run, with both supplies ramping from 0 in 1 us, first stopped at 0.53 us with a timestep too small in a tail npn, again after a non-finite temperature, at the moment the reference kicked on. A maximum step of 0.5 ns (against 10 ns first) lets it finish at all three corners in about 9 s. The self-heating is kept on in every device, since it moves Vbe and so the bias.
