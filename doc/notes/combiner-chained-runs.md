# Combiner runs chained from an earlier end state

Every 4x run of the combiner bench starts from the balanced reference and spends 5 of its 7.9 ns settling. We tried to start the offset runs, and the search steps within a band, from the end state of an earlier run of the same sample, so that they would need only about 2 ns before the window. The attempt was dropped because, under mismatch, the line's delay drifts for tens of ns after the balanced start. A chained run reads a later point of that drift than the run it replaces, so it disagrees with the balanced runs by several ps at the same vctrl, and the secant steps of the search and of the offset runs need more tries than they save.

## How the runs were chained

- The end state came from the deck's own `wrnodev`. It holds every circuit node, including the thermal node of each npn13G2, but none of the HBTs' internal nodes (collci, substrate).
- With `uic` the first time point failed (`Timestep too small`, trouble with `xline.xbias.xqb`), because those internal nodes start at 0 V.
- Without `uic` the state went in as `.ic` lines, so the operating point holds every node and solves only the internal ones. The bias nodes (`xline.xbias.*`, `xline.xdac.*`, `ix`, `iband`, `vpg`, `vtb`, `vmid`, `vwlo`, `vwhi`) went in as `.nodeset` lines where vctrl moved, so the operating point solves them at the new vctrl. This took dynamic gmin stepping of 1 to 3 CPU s.
- The reference wave was continued from the phase at which the state was written, and the window was placed at the same reference phase as in a balanced run, at the first whole period after 2 ns.

We first tried this on the drawn bench's 4x deck at tt without mismatch (band 4 at 0.547 V), which holds the same extracted block. Edges that are in flight along the line at the start come out up to 1 ps off (4 ps after a 10 mV step of vctrl). A run chained at 7.9 ns agreed with the same deck run on to 15 ns within 0.01 ps from 2.5 ns on, so the chaining itself is sound.

## Why it did not pay

Without mismatch the line delay settles within 0.3 ps by 4 ns after the balanced start and stays there to 12.7 ns (that deck with its stop moved to 15 ns by hand). In tt sample 4 the 4x deck at 0.5618 V, with its stop moved to 12.9 ns, reads the following line delays (t0 to t8, one flight a period):

| Start of the flight (ns) | 4.0 | 5.25 | 6.5 | 7.75 | 9.0 | 10.25 | 11.5 |
|---|---|---|---|---|---|---|---|
| Line delay (ps) | 1255.4 | 1253.8 | 1252.5 | 1251.4 | 1250.5 | 1249.6 | 1248.8 |

The drift is about 1 ps a period and still going at 11.5 ns. We take it to be the self-heating of the HBTs, because the run without mismatch does not drift and the time scale is that of their thermal time constants of 5 to 12 ns (combiner-self-heating.md). The balanced operating point splits each pair's current by its offset, while the switching line heats both sides by their duty. We did not rerun the sample with self-heating off.

The chained runs of the same sample therefore read short. At 0.5577 V a search step chained from the step before read 1248.0 ps, and a balanced run 1257.2 ps. At 0.5618 V a run chained from that balanced run read 1249.2 ps, and a balanced run 1253.1 ps.

| Run at tt, `signoff sim signoff/titdll.toml combiner --corner tt --samples 6` | CPU s | Runs in samples 1 to 5 |
|---|---|---|
| every run balanced, search on the search deck | 316.7 | 5 to 6 |
| offset runs and search steps chained from the run before | 326.3 | 7 to 9, and sample 5 failed |

Sample 5 failed because its short run missed T − 8 ps by more than 1.5 ps in three tries. Its secant took slopes between runs with different histories, which mixed the drift into the slope. Starting every try from the same run would keep the histories equal, but then each offset run sits one chained run later in the drift than the lock run, and its first try misses by the drift between them. We did not run that variant.

Without mismatch the chained offset runs took the nominal run at tt from 61.9 to 42.4 CPU s and read duties 0.15 and 0.20 % higher (46.99 and 47.77 % against 46.84 and 47.57 %). The duty drifts too. The 15 ns run at the lock point reads a worst cycle of 47.59 % in the window from 5 ns and 47.72 % in the window from 12.1 ns.

## What we kept

The bench keeps the balanced start for every run. The lock search now runs on the 4x deck itself, so the run that ends it is the lock run (combiner-bench-time.md).

The drift means that the figures of a mismatch sample come from a line that has not settled. In sample 4 the line delay still moves 1 ps a period at the end of the 7.9 ns run, and what a settled line would read is not known. Measuring it would take runs of 30 ns or more.
