# Line bench at the slow and cold crossing

At the slow and cold crossing (ss MOS, wcs rppd, MIM and npn13G2, vdd 1.14 V, vcc 2.375 V, −40 °C) the line bench stopped in its first ramp and printed no figure, so every line row was unmeasured there. The run was made on the extracted line_combiner (its line view) with the other blocks as schematics:

`signoff sim benches/crossings.toml line --corner slow_cold --out build/crossings/slow_cold/line`

The bench ended with "band 0, rise edges, down ramp has no delay point between 0.000 and 0.194 V". It took 47 CPU seconds.

## Cause

Band 0 runs with its own scaled reference of 1627 ps (615 MHz), as line-slow-bands.md describes. At this crossing the band does not pass that reference at low vctrl. We read the differential tap swings from the ramp's waveform (`ramp0.dat` of the run) over each reference period:

| vctrl (V), down ramp | t0 (mV) | t4 (mV) | t8 (mV) |
|---|---|---|---|
| 0.658 | −146 to +144 | −126 to +128 | −127 to +129 |
| 0.395 | −127 to +124 | −100 to +110 | −108 to +114 |
| 0.219 | −116 to +115 | −79 to +93 | −61 to +118 |
| 0.044 | −114 to +113 | −75 to +90 | +21 to +154 |

Below about 0.19 V t8 no longer crosses zero. On the way back up, the low point of t8 reaches only −8 to −19 mV from 0.13 to 0.57 V of vctrl and −31 mV at 0.66 V, so in the lower half of the comparator window (0.460 to 0.725 V at this crossing) its crossings sit at the bottom of the swing once the band has lost its edges. The duty error grows from stage to stage because a stage this slow does not settle within a half period, the memory of the line that DR-39 describes, and the cold, slow HBTs and the high rppd make it worse.

Band 0 is not a band of lock at this crossing. The loop bench's band search locks 800 MHz in band 5 there, at 0.570 V.

## Change to the bench

A band that stops passing its reference below the comparator window is now measured from where it passes, and the bench prints how far it reaches. A gap that ends at or above vwlo still stops the bench, as before.

- Each of the four curves of a band (rising and falling edges, down and up ramps) must reach vdd, and any gap wider than 1.5 ramp periods must end below vwlo. The top of the highest such gap is the band's floor.
- All four curves are cut at the floor, and the lag fit and the delays read only what lies above it. The floor plus the band's larger lag must stay below vwlo too, because the delay at vwlo reads the down ramp that far below it.
- The bench prints a note for each band with a floor, and the new figure floor_v gives the highest floor of the eight bands (0 where every band passes its reference from rail to rail).
- The tuning row is taken from each band's floor to vdd in place of rail to rail. The other rows read the window only.

For a band with no floor every curve runs from 0 V to vdd, and the lag fit, the delays and the figures work exactly as before.

A first run of the change at slow_cold (34 CPU seconds) stopped because it still asked for 12 points in each curve after the cut, and band 0's rising edges on the down ramp keep 11 above 0.224 V. The count is now checked before the cut only, since the gap check already bounds the spacing above the floor.

| Case | Result |
|---|---|
| every curve from 0 V to vdd | floor 0, every point kept |
| gap from 0.05 to 0.25 V, vwlo 0.43 V | floor 0.25 V, curves cut there |
| gap ending at 0.50 V, inside the window | the bench stops |
| gap between 0.85 and 1.05 V | the bench stops |
| curve that stops short of vdd | the bench stops |
| floor 0.40 V with a lag of 50 mV, vwlo 0.43 V | the bench stops |

The cases are tests of `tests/line.test` (floor, band and figures).

## Figures

The runs below are on the extracted line_combiner (line view) with the other blocks as schematics. The slow_cold run is `signoff sim benches/crossings.toml line --corner slow_cold --out build/mends/line_after_slow_cold -j 1`, and the tt, ss and ff runs are `signoff sim signoff/titdll.toml line --corner C --out build/mends/line_after_C -j 1`.

| Row | Limit | slow_cold | tt | ss | ff |
|---|---|---|---|---|---|
| lowest reference in the window (MHz) | ≤ 760 | 452.3 | 475.5 | 441.2 | 514.1 |
| highest reference in the window (MHz) | ≥ 840 | 1043.5 | 1156.2 | 1021.2 | 1273.4 |
| overlap of adjacent bands | ≥ 0.3333 | **0.297** | 0.456 | 0.400 | 0.470 |
| tuning within a band (%) | ≤ 30 | 18.3 | 20.5 | 17.6 | 22.1 |
| vctrl-to-delay bandwidth (MHz) | ≥ 60 | 81.5 | 95.7 | 80.7 | 107.5 |
| lock point at 800 MHz | | band 5, 0.546 V | band 4, 0.545 V | band 5, 0.590 V | band 3, 0.546 V |
| highest floor, floor_v (V) | | 0.224 (band 0) | 0 | 0 | 0 |
| CPU seconds of the run | | 123 | 92 | 137 | 124 |

To show that tt, ss and ff are unchanged, we took the logs and ramp data of each of these three runs and computed the figures again offline, once with `benches/line.tcl` as it was before the change (`git show HEAD:benches/line.tcl`) and once with the new one, with the decks' simulation replaced by reading their logs. The decks themselves did not change. At each of the three corners all fourteen figures agreed to the six printed digits, and the new bench printed floor_v = 0 besides. The figures also match the README's table.

## The overlap of bands 0 and 1

With band 0 measured, the overlap row misses at this crossing. Band 0 spans 2210.8 ps at vwlo to 1841.3 ps at vwhi, and band 1 spans 1940.7 to 1606.0 ps, so the two share 99 ps of the narrower band's 335 ps, a ratio of 0.297. The bands 1 to 7 overlap by 0.430 and more, as the earlier copy of the bench without band 0 found.

The rising-edge curve of band 0 on the up ramp is the one that ran after the band had lost its edges at 0 V. It stays near 2050 ps from 0.25 to 0.42 V, below the down ramp there, and the lag fit gives the rising edges 12 mV where bands 1 and 2 get 32 and 53 mV. To see whether that decides the miss, we estimated band 0 from its two down ramps alone, moved by the lags of band 1. That gave about 2237 ps at vwlo and 1845 ps at vwhi, an overlap of about 0.29, so the miss does not come from the up ramp. It comes from band 0's short end sitting close to band 1's long end at this corner. Note that bands 1 and 2 also show the line's memory at low vctrl, since their rising delay on the down ramp grows from 0 V up to 0.28 V (band 1) or 0.19 V (band 2) before it falls.

The overlap at this crossing stays listed as unmet with 0.297. It is a circuit matter (the band steps of banddac, or band 0's reach at the slow, cold end) and is not changed here.

## Not run

- The fit, loop and model benches at slow_cold, which source `benches/line.tcl`. Their own ramps use their own checks (`fit::check_curve`, `loop::measure_band`), and the procedures that they call keep their names, arguments and results.
- The line bench at the other three crossings after the change, which passed before it with every band from rail to rail, where the bench is unchanged.
