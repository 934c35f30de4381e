# PFD and comparator benches lose the operating point at the crossings

Two of the crossing runs stopped without a figure because ngspice found no operating point. In both the self-heating node of an npn13G2 in the PTAT core of ireference (xref.xq1) went to NaN, and dynamic gmin, true gmin and source stepping all failed, as in line-operating-point.md. Neither bench retries with another aid, so the run ends and every row of the bench is unmeasured there.

| Bench, crossing | Deck that failed | CPU (s) |
|---|---|---|
| pfd, slow_cold | `pfd_bias.sp`, the operating point of band 7 at vwhi, after 15 good points in the same run | 11.9 |
| comparator, fast_passives | `run.sp` at −40 °C, the transient's operating point (the 125 °C run passed) | 14.6 for both temperatures |

The commands were `signoff sim benches/crossings.toml pfd --corner slow_cold --out build/crossings/slow_cold/pfd` and `signoff sim benches/crossings.toml comparator --corner fast_passives --out build/crossings/fast_passives/comparator`. The model bench at slow_cold runs the same bias deck for its pump and stopped there too, after it had written its line card (bands 2 to 7 at −40 °C), in 167 CPU seconds (`signoff sim benches/crossings.toml model --corner slow_cold --out build/crossings/slow_cold/model -j 1`).

## The bias deck of the pfd bench

The deck solves 16 operating points in a row (bands 0 to 7, vctrl at vwlo and at vwhi) with 1 Tohm from every node to ground. We ran the written deck again by hand with other shunts:

| Shunt (ohm) | Points solved | Failed |
|---|---|---|
| 1e12 (the bench) | 15 | band 7 at vwhi |
| 1e11 | 15 | band 6 at vwlo |
| 1e10 | 14 | bands 2 and 6 at vwlo |
| 1e9 | 16 | none |

The failing point moves with the shunt, so the circuit has a solution at each point and the failure is numerical. A scratch copy of `benches/pfd.tcl` with 1 Gohm in this deck alone then completed at slow_cold:

| Row | Limit | slow_cold, 1 Gohm in the bias deck |
|---|---|---|
| PFD reset loop at 840 MHz (ns) | < 0.6 | 0.519 |
| lock window edge, early (ps) | 30 to 100 | 85 |
| lock window edge, late (ps) | 30 to 100 | 95 |
| wrong-sign net charge | 0 | 0 |
| UP and DN mismatch (%) | ≤ 1 | 0.047 |
| pump headroom (mV) | ≥ 20 | 228.7 |

That run took 35 CPU seconds. The late window edge sits 5 ps inside its limit, the least margin of any pfd figure at the crossings.

## The comparator deck

The −40 °C deck, run by hand with 10 Gohm shunts in place of 1 Tohm, converged and tripped once on each side. The high trip was at 0.7290 V rising and 0.7237 V falling against vwhi of 0.7264 V, and the low trip at 0.4584 V falling and 0.4644 V rising against vwlo of 0.4613 V. It took 7 CPU seconds.

## Status

The comparator and pfd circuits work at these crossings, but their benches do not reach a figure there, so both stay listed in `signoff/pending`. The fix belongs in the benches. A retry with smaller shunts after a lost operating point, as `line::simulate_deck` already does with 1e12, 1e10 and 1e9 ohm, would have carried the pfd and comparator runs, and the model run past this deck. No circuit or bench was changed.
