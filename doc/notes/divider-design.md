# Monitor dividers

The monitor divides the combiner output by 32 in two parts. div8 is three CML master-slave stages on npn13G2 with rppd loads, and div4 is a ripple counter of two kit flip-flops behind the monitor converter.

## div8

Each stage is a pair of series-gated latches. The track and hold pairs sit on top at the vcc level and take their data from the other latch, and the clock pair sits one vbe lower. The clock of the first stage comes through an input follower pair, and the clocks of stages two and three through followers on the previous slave outputs. Every tail and sink is an npn13G2 with 0.2 to 0.26 V of rppd degeneration, mirrored from one reference diode fed from vcc through an rppd. The latch swing is a tail current times an rppd load, so it follows the ratio of two rppd and holds about 235 to 310 mV a side over tt, ss and ff.

The input followers carry a built-in offset of about 130 mV at tt (see divider-dead-input.md). A dead input with both sides at one level then leaves div8 stopped instead of running at its own oscillation frequency.

| Part | Current at tt | Load |
|---|---|---|
| reference | 105 uA | 2.5 kohm degeneration |
| input followers | 270 uA and 480 uA | 500 ohm series rppd each |
| first stage | 340 uA a latch | 750 ohm |
| followers of stages two and three | 145 uA each side | |
| second and third stage | 265 uA a latch | 1 kohm |

The outputs outp and outn are the third slave outputs, CML from vcc like a line tap, and drive one c2c.

## div4

The first flip-flop toggles on each rising edge of in, and the second on each rising edge of the first. out is Q of the second. Both reset on rst_n low, so out starts low and rises on the first rising edge of in after reset.

## Ports

| Subcircuit | Ports |
|---|---|
| div8 | inp inn outp outn vcc gnd |
| div4 | in out rst_n vdd gnd |

## Testbench

benches/divider.sp drives div8 from a CML stage with 600 ohm loads and 500 uA, as the combiner output stage, fed by pulses with 40 ps edges through 50 ohm. The chain is div8, c2c and div4, with a kit buffer as the counter input. It prints ratio_4g, the output period over the input period at 4 GHz, and the supply current of each block in mA. A measure that finds no window stops the deck with exit status 1 and prints no ratio.

## Results

Runs with circuits/c2c.sp as it stood when this note was written, schematic with junction areas and estimated wire loads, 5 ps step.

| Corner | ratio_4g | div8 vcc | c2c vcc | c2c vdd | div4 vdd | CPU |
|---|---|---|---|---|---|---|
| tt | 31.9993 | 3.18 mA | 0.16 mA | 0.20 mA | 0.037 mA | 36 s |
| ss | 31.9992 | 2.54 mA | 0.14 mA | 0.16 mA | 0.034 mA | 44 s |
| ff | 31.9993 | 3.86 mA | 0.18 mA | 0.26 mA | 0.039 mA | 47 s |

The ratio reads a little under 32 because the HBTs are still settling thermally. A missed or extra input edge would move it by 0.5.

Further runs, outside the testbench:

- The same chain at ss divides correctly at 9 GHz and stops at 10 GHz. There the 600 ohm driver leaves about 200 mV of differential input, and the clock no longer crosses the input offset.
- div8 alone at ss, from 50 ohm, divides a 300 mV-a-side sine up to 12.5 GHz (13 GHz miscounts) and pulses with 40 ps edges up to 11 GHz (12 GHz miscounts).
- A 0.8 GHz input, as in 1x mode, divides correctly at ff through the whole chain (ratio 32.0000) and in div8 alone at ss and ff with both pulses and a sine.
- div8 alone divides 4 GHz, 0.8 GHz and a 12 GHz sine at the crossings ss at −40 °C, ff at 125 °C with vcc 2.375 V, ff with rppd and MIM at wcs, and ss with rppd and MIM at bcs.

No mismatch run was made. A pair offset of a few mV is small against the 115 mV input offset that the dead-input case relies on at ss.
