# Edge combiner and output buffer

The combiner turns taps t0 to t3 of the line into the 0.8, 1.6 or 3.2 GHz clock. Each tap enters a mux, two XORs combine the mux outputs in pairs, and a third XOR combines the pairs, so every tap passes one mux and two XOR levels in every mode. Each XOR is two Gilbert cells in parallel with their inputs swapped, so each input drives one upper quad and one lower pair, and both see the same load and delay. The lower pairs take their inputs through emitter followers one vbe down. The outbuf drives the chip pins from the combiner output, which also feeds div8.

## Modes

A deselected mux steers its tail to a constant pair that holds outp low, and the XOR behind it then passes its other input. The mux of t0 is always selected.

| m1 m0 | Mode | Muxes selected | Output |
|---|---|---|---|
| 0 0 | 1x | t0 | t0 |
| 0 1 | 2x | t0, t2 | t0 xor t2 |
| 1 0 | 4x | t0 to t3 | t0 xor t1 xor t2 xor t3 |
| 1 1 | 4x | t0 to t3 | as 1 0 |

The mode pins are 1.2 V levels and the combiner has no vdd. A ratioed hv NMOS stage with a 3 uA pull-up lifts each pin to vcc, and hv inverters give both polarities. These switch the gates of the mux tails between the bias vb and ground. The mode is static: after a change the pull-ups and the bias node take several ns to settle, which we have not characterised.

## Bias and currents

Every tail is an hv NMOS of 25 uA a unit, mirrored from a 50 uA reference through a 28 kohm rppd. The swing is the unit current times an rppd load, so it tracks the ratio of two rppd and moves with vcc and with the reference vgs.

| Part | Tail current at tt | Load | Swing a side |
|---|---|---|---|
| mux (four) | 250 uA | 1 kohm | 250 mV |
| follower (six) | 100 uA each side | | |
| first XOR (two) | 2 x 150 uA | 833 ohm | 250 mV |
| output XOR | 2 x 250 uA | 600 ohm | 300 mV |
| outbuf followers | 250 uA each side | | |
| outbuf pair | 2.4 mA | 125 ohm | 300 mV |

Supply currents at the operating point, taps static:

| Block | tt | ss | ff |
|---|---|---|---|
| combiner (4x) | 3.48 mA | 2.77 mA | 4.36 mA |
| outbuf | 2.83 mA | 2.34 mA | 3.38 mA |
| combiner_load, each | 0.31 mA | 0.25 mA | 0.39 mA |

The five dummies on t4 to t8 draw 1.6 mA at tt, which the plan's power table does not list. The outbuf gave 292, 263 and 316 mV a side at 3.2 GHz into 150 fF at tt, ss and ff.

combiner_load is one selected mux with its own reference. Its follower is left out because it changes the tap capacitance by about 0.01 fF. At tt the tap sees 13.35 fF into combiner_load and 13.22 fF into a combiner input in 4x at 1 GHz, with the tap balanced.

## Ports

| Subcircuit | Ports |
|---|---|
| combiner | t0p t0n t1p t1n t2p t2n t3p t3n m0 m1 outp outn vcc gnd |
| combiner_load | inp inn vcc gnd |
| outbuf | inp inn outp outn vcc gnd |

## Testbench

benches/combiner.tcl runs the transistor line with the combiner, outbuf, div8, combiner_load on t4 to t8 and c2c_load on every tap, and 150 fF on each output pin. The reference is 800 MHz at 50.5 % duty, 300 mV a side through 50 ohm with 20 ps edges, held at its common mode for the first 100 ps (see combiner-self-heating.md). A secant search on vctrl, moving by one band when it leaves the comparator window, brings the rising-edge delay t8 − t0 within 1 ps of one period in a deck that carries combiner_load on t0 to t3. One run a mode then gives the figures.

| Figure | What it is |
|---|---|
| duty_pct | worst cycle of the 4x output from 6 to 14 ns, in percent |
| f1x_ghz, f2x_ghz, f4x_ghz | output frequency over whole reference periods |
| line_delay_ps | rising-edge t8 − t0 in the 4x run |
| lock_code, lock_vctrl | band and vctrl found by the search |
| op_retries | runs repeated with a convergence aid (see combiner-operating-point.md) |
