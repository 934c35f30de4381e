# Benches on the line_combiner block

The delay line and the combiner are one drawn block, line_combiner (circuits/line_combiner.sp). It holds the ten stages, the combiner on t0 to t7 and a dummy combiner input on t8. The bias blocks stay in circuits/line.sp, which places the block, so every bench that holds the line now holds the real combiner in 4x, with outbuf on its output. The block carries no wire-load capacitor, because its extraction will give the wiring back. Only the nets that leave it keep an estimate in line.sp (5 fF on the converter side of t0, t3 and t8, on the reference and on the bias nets, 20 fF on the combiner output).

## div8 stalls the line decks

The first line bench run on the block stopped in band 0 at tt with a time step too small, first reported in a combiner HBT. The ramp decks run at 50 points a reference period (25 to 33 ps). We ran the first 5 ns of the deck in several forms:

| Deck | Result |
|---|---|
| outbuf and div8 on the output, 32.5 ps | stalls at 1.3 ns |
| outbuf and div8, 20 ps | stalls at 4.5 ns |
| outbuf and div8, 16 ps | stalls at 4.5 ns in div8 |
| outbuf and div8, 10 ps | runs |
| outbuf alone, 32.5 ps | runs |
| neither, 32.5 ps | runs |

div8 is the cause, as in divider-vbic-timestep.md. A 10 ps step would make each ramp about four times longer. The line decks and the combiner bench's search deck therefore drive outbuf alone. The taps see the combiner's input pairs, four CML levels before div8, so the output load cannot move a tap. The combiner bench's 4x, 2x and 1x decks and the drawn bench's 4x deck keep div8 at their 10 ps step.

## Operating points and stalls at ss

At ss the line bench's bandwidth deck found no operating point with the 1 Tohm shunts (a NaN in the self-heating node of an HBT), and the band 0 ramp stalled 41 ns into its 58 ns on a time step too small. A shunt of 10 Gohm served the first. Half the step (100 points a period) served the second. The line decks now retry in that order, with shunts of 1e12, 1e10 and 1e9 ohm and up to two halvings of the step, and print a note when a retry served.

## Line state of the loop bench

The loop bench's line state deck ramps the supplies for 1.3 us, and the band search and the bias run start from its end state. With the combiner in the line it lost the solution at 0.5 ns steps (a NaN at 0.69 us in a combiner HBT), and at 0.1 ns in some bands too (a NaN in the bias HBTs near 1 us). The state runs of the whole deck had met the same fault and take the combiner behavioural, so the line state ramp now does the same, with the line and its block copied as line_mixed and line_combiner_mixed (on the extraction, the block's copy is its line part, as line_combiner-extracted-state.md describes). The combiner's nodes and the output's are left out of the state, and each deck that starts from it solves them in its own operating point.

The band search trials and the bias run then solve the combiner in their own operating points. At tt each trial lost it at 1 Tohm after about 60 s and was served at 10 Gohm by true gmin stepping, so the search took 475 CPU seconds against 80 before. Each trial now starts from the aid that served the last one, and each line deck from the shunt that served the last one.

## Run time

CPU seconds of `signoff sim` runs of one corner each, with up to four runs on the machine at once. The earlier figures are a third of each bench's minutes over three corners in the last whole CI run on the line with combiner_load on its taps.

| Bench | Before, a corner | tt | ss | ff |
|---|---|---|---|---|
| line | 238 | 320 | 428 | 451 |
| combiner, nominal and six samples | 836 | 949 | 994 | 681 |
| fit | 154 | 198 | 345 | 283 |
| model | 716 | 812 | 901 | 905 |
| loop | 1220 | 1487 | | |
| drawn (signoff/line_combiner.toml) | | 69 | 63 | 58 |

Reproduce with `signoff sim signoff/titdll.toml line --corner tt` (and ss) and `signoff sim signoff/titdll.toml loop --corner tt`.
