# Search point vsearch

While the logic waits for the bias and runs the band search, it holds the pump (pfd_en low, hold high), and the
pump's hold follower holds vctrl at its hold input. That input is now vsearch, a tap of the window ladder half
way between vmid and vwlo, where x is about 0.93. The search keeps the fastest band that is still slower than
one period at vsearch, so the band it ends in is at most one band step slower than the period there, and its
lock point lies between vsearch and x ≈ 0.93 · (7 + code) / (6 + code), at most 1.08. Held at vmid, code 0
could lock at up to x = 7/6, past the upper trip at 1.14.

## Benches

- `circuits/titdll.sp` takes vsearch to the pump's hold input. The pump keeps its port names.
- `benches/loop.tcl` runs each search trial on the transistor line with vctrl held by the pump's own hold
  follower and switch (the pump subcircuit with its switches off, biased from the line's ibp). The trial
  delay is decided as the sequencer decides it (`fit::too_fast`): the early/late flop reads 1 for a line of
  T/2 to T modulo T, the harmonic flop, which samples t3, reads 1 for a line of 4T/3 to 8T/3, and a trial is
  too fast when the first reads 1 and the second does not. The bench prints the lock point's x as ibp there
  over ibp at vmid (`lock_x`), x at vsearch (`search_x`) and the largest difference of the held vctrl from
  vsearch over the trials (`search_hold_offset_mv`).
- `benches/fit.tcl` picks the bands of lock and the model card's search bands with the same decision at
  vsearch, and the bias deck prints vsearch with the other window levels.
- The behavioural line of `benches/behavioural.sp` has the vsearch port as a level, and the Verilog-A line
  gives vsearch from the card at each temperature. The model's pump holds vctrl at vsearch.
- `benches/sweep.tcl` takes the search decision from `fit::too_fast`. `benches/bands.tcl` holds vctrl at vmid
  for its operating points and runs no search, so it is unchanged.

## Trial decks

A slow band started from rest at vsearch does not pass the reference: band 0 at tt held its t8 at one level
for the whole trial. The trials therefore still start with vctrl at vdd from a bench source, which ramps it
to vsearch over the fifth period and is then switched off. Released after the sixth period, vctrl fell 12 mV
under vsearch and crept back with a time constant of about 13 ns, because the follower was still pulling
its output down from vdd. The trial then read its line 10 ps long at tt (band 4, 1293.1 ps against 1282.7 ps).
Released after the eighth period, vctrl sits within 3 mV of vsearch over the read window. What is left is
vsearch itself, which the step of vctrl from vdd disturbs through the v2i by about 15 mV, and which recovers
over some 20 ns. In the design vctrl stays at vsearch through the whole search, so this is a bench effect.

The follower's own offset, from an operating point of the pump alone with vsearch behind 5 kohm, ibias of
60 to 600 µA and vsearch at 0.45 to 0.56 V (schematic):

| Corner | vctrl − vsearch (mV) |
|---|---|
| tt | −0.31 to −0.97 |
| ss | −1.08 to −3.31 |
| ff | −0.45 to −1.39 |

## Results

Loop bench at 800 MHz, extraction of line_combiner (line view) and schematics of the other blocks:

| | tt | ss | ff |
|---|---|---|---|
| vsearch, vmid (V) | 0.5123, 0.5976 | 0.4954, 0.6087 | 0.5177, 0.5834 |
| trials at vsearch (ps) | 4: 1282.7, 6: 1147.3, 5: 1212.6 | 4: 1394.6, 6: 1285.4, 7: 1230.2 | 4: 1175.7, 2: 1344.2, 3: 1257.0 |
| vctrl held against vsearch over the trials (mV) | −2.94 | −3.27 | −3.01 |
| band of lock (at vmid before) | 4 (3) | 6 (5) | 3 (2) |
| lock point vctrl (V), before | 0.5458, 0.6267 | 0.5476, 0.6377 | 0.5222, 0.5928 |
| x at the lock point, at vsearch | 0.937, 0.897 | 0.943, 0.896 | 0.908, 0.901 |
| cycles in lock, start error (ps), settling run | 37, 126.0 | 34, 124.9 | 38, 125.5 |
| static error (ps), correction a cycle from 10 ps (%) | 4.64, 7.38 | 8.58, 2.75 | 4.59, 11.65 |
| DJ (ps), power (mW) | 7.19, 50.28 | 6.77, 41.54 | 7.56, 62.12 |

x is ibp over its value at vmid, from the bias run's sweep. Every band locks above vsearch and below x = 1.08.
At vsearch x reads 0.90 at every corner rather than the 0.93 that a linear v2i would give, so the lock points
lie between x = 0.90 and 0.94, and the ff lock point (x = 0.908) lies under 0.93. No drift step was needed at
any corner.

The fit bench's bands of lock (ramped curves at the line bench's reference) at 760, 800 and 840 MHz are 3, 4, 4
at tt, 4, 5, 6 at ss and 2, 3, 3 at ff. bandwidth_window now reads 8.04 to 14.19 MHz at tt, where it read
6.75 MHz with the search at vmid, and is met there. At ss it still reads 4.84 MHz at vwlo of band 4 and is
unmet, and at ff it reads 10.52 to 18.22 MHz. At ss the fit bench ends the 800 MHz search in band 5 where the
loop bench's trials end in band 6 (1285.4 ps at vsearch), because the ramped curves and the trials of the line
at the loop's reference differ by tens of ps there.

The model bench at tt searches at its card's vsearch and ends in bands 3, 4 and 4 at 760, 800 and 840 MHz, and
every model row stays met (lock in 2.06 to 2.28 µs).

The model side of the loop bench (the step response from a tenth of a period) did not finish at any corner.
Its deck stalls at about 20 ps with time steps near 1e-17 s on the Verilog-A line's implicit equation, and the
same deck stalls with model/line.va and model/pump.sp of the previous commit. The line alone with vctrl fixed
stalls with flight = 0.5 and runs in 0.05 s with flight = 0 or with a delay that does not depend on the flown
control. Taking the flight's time constant from the lagged control instead mends the line alone, but the whole
step deck then stalls at 0.3 ps, so that change is not in model/line.va. The runs were ended after 90 CPU s of
that deck, so model_agreement has no figure and the loop bench exits with an error after its other figures.
This is not yet resolved.

## Logic bench

The plant of `tests/logic/logic_tb.sv` holds vctrl at vsearch (x = 0.93) while hold is high, and every cold
start that locks without a band step must lock between x = 0.929 and 1.086. New cases:

| Case | What it checks |
|---|---|
| search_code0_lock | R·C 32 % low at 800 MHz: the search ends at code 0, which locks at x = 1.02 without a step |
| search_code7_lock | R·C 40 % high: the search ends at code 7, which locks at x = 0.97 without a step |
| search_code0_inward | the search ends at code 0 and R·C steps as the loop closes, so the upper trip comes before the first lock and steps the band to 1 |
| search_code7_inward | the same at code 7 with the lower trip, one step to 6 |

fail_fast_line and fail_slow_line now also check that the search ended at code 0 and 7, where the outward
trip fails the calibration. dr13_770_rc_low, which ended at code 0 with its lock point at x = 1.155 when the
search was held at vmid, ends at code 1 at x = 0.99 without a step. The planted fault
`tests/faults/inward_trip_fails.patch` is caught by search_code0_inward and fail_fast_line.

Runs: `signoff sim signoff/titdll.toml loop --corner CORNER` and `signoff sim signoff/titdll.toml fit --corner
CORNER` at tt, ss and ff, `signoff sim signoff/titdll.toml model --corner tt` and
`signoff sim signoff/titdll.toml logic --corner tt`, all on the circuits of faba4b4 with this change.
