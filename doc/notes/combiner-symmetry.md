# Combiner symmetry

In 4x an output high time runs from the rising crossing of t_k to that of t_(k+1), and each edge passes one tap buffer, one mux, one pulse gate, two OR levels and the outbuf. The pulse gate starts a pulse on an AND-rise (its last input arrives) and ends it on an AND-fall (its first input leaves), and each OR level does the opposite. Any difference between those two delays that is left over moves every high time by the same amount, so it shows as a duty offset without mismatch. The drawn block read 47.6, 45.6 and 48.3 % at tt, ss and ff.

We now balance the pulse gate against the two OR levels:

- the pulse gates swing 160 mV (8 units into 400 ohm) where every other gate swings 240 mV,
- the followers after the muxes, which drive the lower pairs of the pulse gates, have four units as every other follower in the path.

The gates, the OR tree, the modes and the decode are otherwise unchanged. The combiner takes 0.84 mA more from vcc at tt (8.94 to 9.78 mA at the operating point with the taps balanced), all of it in the eight mux followers.

## Path error

The combiner bench now prints the combiner's own part of each interval. Every output edge of a 4x run is paired with the rising crossing of the tap that makes it (t0, t2, t4 or t6 for a rising edge, t1, t3, t5 or t7 for a falling one), and each output high or low time is compared with the interval between its two tap crossings. The line's unequal intervals and the static error drop out, and what is left is the difference of two path delays through the combiner and the outbuf. The pairing takes the tap crossing nearest to each edge less the mean path delay, because at ss the path passes 312 ps, the spacing of like crossings.

| Figure | What it is |
|---|---|
| path_error_ps | largest error of any high or low time over the lock, short and long runs |
| path_high_ps | mean error of the high times in the lock run, which is the systematic part |
| path_rms_ps | rms error over the half cycles of the lock run |

The drawn bench prints path_error_ps and path_high_ps of its lock run. One picosecond of path_high_ps is 0.32 % of duty.

## One gate

We first ran one combiner_and on a plain deck: a like gate drives it with 156 ps pulses, the other input is held high, and each output net carries 35 fF and a four-unit follower.

| Corner | 8 units, 600 ohm: rise, fall (ps) | 12 units, 400 ohm: rise, fall (ps) |
|---|---|---|
| tt | 25.9, 25.0 | 18.5, 17.4 |
| ss | 33.6, 32.7 | 24.5, 22.8 |
| ff | 20.6, 19.9 | 14.7, 13.9 |

An AND-rise is 0.7 to 1.6 ps slower than an AND-fall, so a pulse gate shortens a pulse and an OR level lengthens it by about that much. With fast inputs one pulse gate and two OR levels would leave the high times about 1 ps long, not short.

## Where the time goes

We then ran the combiner alone on ideal sine taps (0.9 mV/ps at the crossing, the outbuf as its load) with the drawn wiring as even capacitors on every net (20 fF on each buffer net, 21.5 fF on each mux net, 28.5 fF on each pulse net, 30 fF on each OR net, 15 to 21 fF on the lower-level nets). The table gives the high time of pulse 0 after each level, against 156.25 ps.

| Corner | Design | Mux | Pulse gate | First OR | Output OR | outbuf |
|---|---|---|---|---|---|---|
| tt | drawn | 156.0 | 153.1 | 154.0 | 154.8 | 154.0 |
| tt | now | 156.3 | 153.8 | 154.8 | 155.8 | 154.9 |
| ss | drawn | 155.3 | 150.0 | 151.6 | 152.6 | 151.3 |
| ss | now | 155.9 | 151.8 | 154.9 | 156.6 | 155.7 |
| ff | drawn | 156.3 | 154.4 | 154.8 | 155.4 | 154.8 |
| ff | now | 156.4 | 155.0 | 155.3 | 155.9 | 155.3 |

The pulse gate takes 2 to 5 ps, far more than its plain-deck difference, because its inputs are the slow mux outputs and their lower copies come from two-unit followers whose falling side slews. The OR levels, driven by the fast pulse gates, give back only 1.0 to 2.6 ps. The pulses also stop short of their high level (0.18 V of 0.22 V at ss), which takes a little more at ss.

With the pulse gates at 160 mV the OR levels switch later on the smaller swing and give back 2.0, 4.8 and 0.9 ps at tt, ss and ff, which tracks what the pulse gate takes. With four units in the mux followers the pulse gate takes 0.4 to 1.2 ps less. Up to the combiner output the high times now sit within 0.5 ps of the interval at every corner, against 0.9 to 3.7 ps before. The outbuf takes another 0.6 to 0.9 ps.

## Attempts

Mean high-time error (ps) of the combiner on ideal taps with even wiring, and on the present extraction patched with each change, at tt without mismatch. The extraction runs used the combiner bench on a copy of build/layout/line_combiner.spice with the change made in place, so each has the drawn wiring of the present layout.

| Design | Current added | Ideal taps tt | ss | ff | Extraction tt: path_high_ps | duty at lock |
|---|---|---|---|---|---|---|
| drawn | | −2.31 | −4.73 | −1.54 | −5.85 | 47.59 % |
| AND with a constant-high enable after the output OR, 12 units | 0.85 mA | −3.77 | −6.81 | −2.60 | −7.10 | 47.13 % |
| the same gate wired as an OR (inverted data and output) | 0.85 mA | −1.70 | −3.99 | −1.18 | −4.96 | 47.83 % |
| first OR level on pulses 0 and 2, 1 and 3 | | | | | −5.55 | 48.12 % |
| both of the last two | 0.85 mA | | | | −4.63 | 48.38 % |
| mux, follower and OR-wired 8-unit gate after the output OR, as the pulse gate sees it | 0.75 mA | −1.53 | −5.09 | −0.83 | | |
| a dummy collector on outn of every cell | | −2.66 | −5.26 | −1.90 | | |
| pulse gates 12 units into 400 ohm | 0.8 mA | −1.96 | −3.39 | | | |
| mux followers four units | 0.8 mA | −1.59 | −3.35 | −1.04 | | |
| pulse gates 160 mV | | −2.01 | −1.42 | −1.61 | −4.81 | 47.85 % |
| pulse gates and first OR 160 mV | | −1.90 | +1.34 | −1.56 | −4.53 | 47.95 % |
| pulse gates 160 mV, mux followers four units (built) | 0.84 mA | −1.42 | −0.36 | −1.13 | −3.75 | 48.46 % |

The fourth series-gated AND makes it worse by its own difference, 1.1 to 2.1 ps, because the pulse gate already takes more than the two OR levels give back, and the fourth level adds to the pulse gate's side. Wired as an OR it helps by only 0.4 to 0.9 ps, since it sees the fast output edges. A fourth level driven through a mux and a two-unit follower, as the pulse gate is, helped at tt and ff but made ss 0.4 ps worse. Even collector loads on outp and outn made the difference larger. Pairing pulses two apart in the first OR level moved path_high_ps by only 0.3 ps. Lowering the first OR level's swing as well overshot at ss by 1.3 ps, and its outputs fell to 126 mV at ss.

## Results

Bench combiner without mismatch. Schematic runs carry the drawn wiring as even capacitors in the combiner and each tap's extracted wiring. Extraction runs use the present layout patched with the two changes (the eight follower tails at four units, the eight pulse gate loads at 1.31 um), since the block has not been redrawn.

| Corner | View | path_high_ps before, after | path_error_ps before, after | duty_pct before, after | duty_lock_pct before, after |
|---|---|---|---|---|---|
| tt | schematic | −1.99, −1.10 | 2.68, 1.89 | 47.25, 47.50 | 48.22, 48.51 |
| ss | schematic | −4.55, −0.03 | 5.45, 0.89 | 46.48, 47.90 | 47.61, 49.06 |
| ff | schematic | −1.32, −1.09 | 1.64, 1.39 | 47.43, 47.58 | 48.71, 48.80 |
| tt | extraction | −5.85, −3.75 | 9.56, 6.23 | 46.84, 47.69 | 47.59, 48.46 |
| ss | extraction | −11.27, −3.84 | 16.01, 6.90 | 45.11, 47.78 | 45.56, 48.14 |
| ff | extraction | −4.15, −3.02 | 7.37, 5.51 | 47.26, 47.77 | 48.25, 48.78 |

The duty is still short of 49 % in both views because the line's intervals are unequal: in the schematic run at tt they read 157.1, 155.6, 156.0, 156.1, 154.7, 154.1, 154.5 and 160.0 ps from t0 to t8, and the worst cycle is the one whose high interval is short.

On the extraction the change brings path_high_ps from −5.85, −11.27 and −4.15 ps to −3.75, −3.84 and −3.02 ps at tt, ss and ff, and the high times are still 2 to 4 ps shorter than on the schematic. That is the layout. The b0 nets carry 5.9 fF from p to n where the other buffer nets carry about 2.6 fF, which makes the t0 buffer 3.7 ps slower than the others, and the four pulse gates take 3.3 to 8.6 ps each on their own wiring, against 3.0 ps with even wiring. The redraw must even out the p to n capacitance of the buffer, mux and pulse nets as layout/tap_trim.tcl does for the taps.

## Mismatch

Six fixed-seed samples at tt. Sample 5 found no band that reaches one period inside the window in every view, which is the line's memory (DR-39), so it gave no duty and no path figure and counts as a failing run.

| Sample | Schematic before: duty_pct, path_high_ps, path_rms_ps | Schematic after | Extraction after |
|---|---|---|---|
| 1 | 51.69, −0.72, 4.41 | 51.90, +0.35, 4.26 | 54.73, +1.36, 8.75 |
| 2 | 45.64, −7.96, 8.21 | 46.00, −6.76, 7.10 | 44.68, −11.55, 13.33 |
| 3 | 43.89, −13.59, 14.44 | 44.05, −12.64, 13.56 | 52.85, +4.92, 10.50 |
| 4 | 55.96, +4.43, 8.91 | 56.27, +5.81, 9.36 | 46.11, −7.20, 9.57 |
| 5 | no band | no band | no band |
| 6 | 54.44, +0.88, 6.14 | 54.43, +1.33, 6.08 | 47.24, +2.35, 10.06 |

The change leaves the spread under mismatch as it was. The paths' share of an interval is 4 to 14 ps rms in a sample against the 2.1 ps sigma of the budget, so duty_3g2 stays unmet at tt. Probing the final 4x deck of sample 3 on the schematic showed where it comes from: the tap buffers took 29.4 to 47.1 ps from tap to buffer output and the muxes 32.6 to 40.5 ps, while the four pulse gates shortened their pulses by 2.0 to 2.5 ps alike and the output OR moved the pulses of its two inputs 2.2 ps apart. The tap duty in that sample grew from 50.3 % at t0 to 61 % at t7, so the buffers read tap edges of unequal shape as well as their own offsets at 0.8 mV/ps. The levers are those of combiner-duty-attempts.md: a tap buffer that averages more instances without loading the tap, and a line whose taps settle.

## Runs

Every bench figure comes from the combiner bench without mismatch unless a sample is named:

    signoff sim signoff/titdll.toml combiner --corner tt --samples 0

and the same at ss and ff, with `--samples 6` for the mismatch samples. The schematic runs add the wiring above as capacitors to copies of circuits/combiner.sp and circuits/line_combiner.sp and run with `--schematic`. The extraction runs patch a copy of build/layout/line_combiner.spice with the two changes. Both run through a copy of signoff/titdll.toml that points at the copies. After the redraw the drawn bench gives the figures of the block itself:

    signoff sim signoff/line_combiner.toml drawn --corner tt
