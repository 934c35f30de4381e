# Two-pole line, balanced combiner, search at vsearch and exact pump copy: first attempt

We built the redesign for the duty and the bandwidth window, and ran it through a whole CI run. It met most of what it was built for, but it broke the loop bench at ss and ff, the drawn bench at ff and the noise bench, so the tree is back at the single-pole design of commit 768e49b. The redesign stands in the history of main, commits faba4b4 to 6e211e6, and `git revert` of the commit that took it out brings it back.

## What was built

- Line: each stage is two poles in cascade, a pre-stage at x I_band / 2 on a light internal node and the output pair at 2 x I_band on the tap, five tail copies of the master, V_sw 190 mV at 27 C. The odd stages are crossed, so the stage cell's own side difference cancels in pairs. A follower drives vtb, which carries fifty tail bases. The v2i steers 0.53 of I_v (x from 0.73 to 1.27). The line bench prints the tap duties and a tap_duty figure.
- Combiner: the pulse gates swing 160 mV and the mux followers run four units, so that the OR levels lengthen each pulse by what the pulse gate shortens it; the drawn combiner's nets of one kind carry equal loads; the bench prints the path error against the tap intervals.
- Search point: the pump holds vctrl at vsearch, a tap half way from vmid to vwlo (x of about 0.92 at tt), in the design, the loop and fit benches, the model and the logic bench (cases at both end codes).
- Pump: ibias leaves through a full copy of the main source held at vctrl, a sink replica sets the sink, ibp is shaped by two pairs so the bandwidth holds over the window, and the loop capacitor is 1.22 pF.
- Layout: the block redrawn for all of it, DRC clean and LVS matched, 260,110 um2 against 206,750 um2.

## The CI run of 04deb0f

`bash .ci/run` on a clean clone of 04deb0f on this machine, extraction of the redrawn block:

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| tap_duty (%) | 0.59 | 0.53 | 0.53 | at most 1 |
| line_vctrl_bandwidth (MHz) | 110.7 | 105.0 | 108.3 | at least 60 |
| band_tuning (%) | 28.1 | 26.4 | 28.6 | at most 30 |
| band_overlap | 0.590 | 0.593 | 0.568 | at least 0.3333 |
| bandwidth_window (MHz) | 10.63 to 14.59 | 9.80 to 13.45 | 12.59 to 15.42 | 8 to 20 |
| duty_3g2 (%), six samples | 45.78 to 53.38 | 42.26 to 55.26 | 45.80 to 52.96 | 45 to 55 |
| duty_3g2 without mismatch (%) | 48.23 | 48.35 | 48.34 | |
| combiner path error (ps), samples | 4.4 to 12.5 | 10.8 to 27.3 | 4.5 to 9.0 | 5.5 |
| duty_3g2_drawn (%) | 49.29 | 49.24 | no operating point | 45 to 55 |
| lock cycles of the settling run | 31 | 52 | 44 | at least 20 |
| ripple_dj (ps, stretch) | 3.89 | 4.95 | 4.06 | at most 10 |

Every one of the eighteen mismatch samples found its band, where the single-pole line lost one sample in six at every corner. What failed:

- Loop bench at tt: the cycles from 10 ps went from -15.2 to +9.7 ps without settling, and the fit read a static error of 53.9 ps; model_agreement read 29.6 % (transistors 11.0 % a cycle, model 7.7 %). A rerun of the cycles with 0.5 us state runs in place of 0.3 us converged at tt with the earlier sink filter (-16.5 to -3.8 ps), so a slowly settling node, likely the self-heating of the line's HBTs at 2.5 times the current, moves the line during the cycles.
- Loop bench at ss: the state run of the cycles failed at 0.5 ns and 0.1 ns steps, so no cycle figure.
- Loop bench at ff: the cycles started 3.3 ps from their fitted static error and the fit read no correction.
- Noise bench: the pump deck found no operating point at tt and ff (both switches on, ibias pin held at vctrl), and at ss the combiner's output swung under the 0.2 V bias labels. Both are mended in 6e211e6 and were not run through CI.
- Drawn bench at ff: no operating point for the search deck with any aid.
- Pump: its sink gate filter trades three failures. At 3.7 ns a -0.4 T step gave a wrong charge sign at ss; at 50 ns the settling run crept from 33 to 24 ps over 60 cycles and never locked; at 10 ns the settling run locked at every corner.
- CPU: the loop bench took about 27 CPU minutes a corner against 6, and the combiner about 15 a corner against 4 (nominal runs of 220 s and about 110 s a sample), so the whole CI would take well over 150 CPU minutes here, past what a two-core machine of the slowest kind can run in 120 minutes.

## Model step

On the new lock bands the model's side of the tenth-period step stalled near 20 ps of simulated time, with steps near 1e-17 s, at every corner. The Verilog-A line's flight lag had the line delay on its ddt term, so its charge moved with the state it sets; Gear's step control rejected every step at the first tap crossing of a run started from .ic off the lock point. Writing the lag with the time constant on the resistive part, so that the charge is V(flown) itself, is the same equation and ran the same deck in 0.65 s (model/line.va in 6e211e6). The tree's model/line.va still has the first form, which has run on every band of lock of the single-pole line so far.

## Next

- Find the node that keeps the line moving after the state run and preset it, then rerun the cycles at every corner.
- Give the loop's and drawn bench's state decks at ss and ff an operating point (supply ramp or node sets of the band).
- Cut the CPU of the loop and combiner benches before the redesign comes back: the line's extraction with two poles a stage doubles the HBTs of every deck that holds it.
- The line's share of an interval under mismatch (3.95 ps rms at tt on the schematic against 2.1 ps) and the combiner paths' share (4.4 to 27.3 ps of path error) are still over the duty budget; duty_3g2 misses at ss in three samples.
