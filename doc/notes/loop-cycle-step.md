# CPU time of the loop bench

The whole CI run of 697e45a, with the line decks on the line view (doc/notes/line_combiner-line-view.md), still took over 200 CPU minutes: the machine ran that day about a third slower than in the run of b6eb1c0 (the same ten transistor cycles took 403 to 416 CPU s against 302 to 322 s), and the loop bench alone took 78 minutes over its three corners. At tt its largest parts were the settling run (405 s), the ten transistor cycles (416 s), the model side (143 s), the band search with its state ramp (150 s) and the output path's state (118 s).

## Ten transistor cycles at a 3 ps step

The cycles' deck ran with steps of at most 1.5 ps. The same deck of that run at tt, rerun with a largest step of 3 ps, took 250 CPU s against 422 s, and moved no figure by more than a hundredth of its limit:

| figure | 1.5 ps | 3 ps |
|---|---|---|
| cycle errors (ps) | -9.23 -9.83 -9.82 -9.48 -8.48 -7.29 -6.15 -5.15 -4.29 -3.57 -2.96 | -9.23 -9.81 -9.81 -9.47 -8.48 -7.30 -6.15 -5.15 -4.30 -3.58 -2.97 |
| static error (ps) | 4.308 | 4.312 |
| correction a cycle (%) | 8.999 | 8.968 |
| DJ (ps pp) | 6.460 | 6.446 |
| power (mW) | 50.28 | 50.28 |
| 4x edges | 40 | 40 |

The ngspice time step control still places its points at the edges; the larger bound only lets it stride across the flat parts of the period. The cycles now run at 3 ps.

## Settling run: kept at 4 ps

The settling run at 8 ps took 297 CPU s against 424 s at 4 ps and gave the same lock_cycles (30), but its cycle errors scattered by 1 to 2 ps (9.17, 11.04, 9.71 ps where the 4 ps run read 10.56, 10.15, 9.76 ps), because the detector's converters then time the edges more coarsely. At 6 ps it took 340 s and its errors still strayed by up to 0.64 ps (11.89, 12.62 ps where the 4 ps run read 12.47, 11.98 ps). With the lock window at 20 ps that scatter could move lock_cycles, so the settling run stays at 4 ps.

## Line state ramp: kept at 1 us

The line state ramp takes the supplies up in 1 us and holds them 0.3 us. The npn13G2 thermal time constant is about 5 ns (rth times cth of the kit's model, one or two emitters), so a ramp of 0.2 us held 0.3 us was tried: at tt it took 32 CPU s against 65 s, and the swing reference read the same 2.250358 V. Its end state differs where a rest state leaves things open: the later taps of a line at rest with a balanced reference settle to one side or the other (t6n at 2.27 against 2.44 V), and the converters' latches and the switched-off branch of the band DAC sit where they land. At ss the bias run then found no operating point from that state at 10 Gohm or 1 Gohm (`signoff sim signoff/titdll.toml loop --corner ss`), where the 1 us ramp's state had served at 10 Gohm, so the ramp stays at 1 us.

Runs: the CI run, `bash .ci/run` on a clean clone of 697e45a; the cycles, settling and line state decks of its loop run at tt were rerun by hand with ngspice with only their time step or ramp changed, and the figures computed with the procedures of benches/loop.tcl.
