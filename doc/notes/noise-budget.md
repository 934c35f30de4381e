# Random jitter budget

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter of the 3.2 GHz output is an estimate. It is built from the impulse sensitivity of the kicked nodes on the extracted block and from .noise of the devices on the schematic cells, and carried to the output through the loop's transfer. The bench is `benches/noise.tcl` (bench noise of `signoff/titdll.toml`), and it prints the row's figure as noise.rj_rms_ps with each source as a figure of its own. The jitter of a noiseless transient is never used.

## Loop gain

The bench finds its own lock point at 800 MHz with the procedures of the fit bench: the window levels, a ramp of band 3 (band 5 and 7 where band 3 does not pass the reference), a guessed band from the delay law until one reaches the period inside the window, then the pump bias that the line sinks there and the transistor pump at that bias. The band is the one nearest vmid of those ramped. The fit bench's check of the neighbouring band is left out to save a ramp, so at a corner where two bands hold the period the noise bench may take the other one.

## Impulse sensitivity

One transient of the whole extracted block, its taps loaded by their converter inputs and the output buffer into 150 fF, with the lock band and vctrl held and the reference through 50 ohm, holds every kick:

- 20 kicks a node, in groups of four reference periods. The stage kick (0.2 fC, differential, on t7) comes in the first period, the combiner kick (1 fC, on its output) in the second and the buffer kick (0.5 fC, on its output, two edges later in the period) in the third. t7 starts no rising output edge, so the stage kicks leave the output edges clean.
- The kicks crowd towards the crossing, with tau growing as the square of the index, because the stage's sensitivity falls from about 15 to 6 ps/fC over the first 170 ps and the outputs' within 30 to 60 ps.
- A last group repeats the third index, near the peak of every sensitivity, at twice the charge. The bench fails when it departs from the single kicks at its own tau by more than 20 %.
- Crossings are refined by a cubic through four samples, and time points are placed every 2.5 ps around the buffer's edges (doc/notes/noise-kick-linearity.md). The transient starts from the end state of a 24-period run without kicks (doc/notes/noise-kick-drift.md).

At low offsets an edge sees the sum of a kick's shift over the kicked crossing and the two after it, since the line carries 3 to 10 % of a shift into the next periods.

## Device noise

- Stage: a chain of refbuf, eight stages and the dummy with the drawn tap wiring (59 fF to ground and 21 fF across, a node), the line's bias, and the reference at seven DC levels. The noise of stage xs1's devices at t1 is referred to a current into t1. Each kick takes the current noise of the bias point with its own input voltage.
- Combiner and buffer: the combiner with its taps held through 1.67 kohm and 136 fF and t0 set, from a sweep, where the output crosses −0.2, −0.1, 0, 0.1 and 0.2 V, plus both ends. The output node takes the output level's devices only, the tap input pair is referred to its input and the tap slope, and the three inner levels are taken to add as much as the output level each (doc/notes/noise-combiner-chain-gain.md).
- Bias: the noise of linebias, banddac and ireference at vpg, turned into delay through K divided by the DC gain from vctrl to vpg.
- Pump: the pump with UP and DN both on, its bias at the lock point, the noise of its devices referred to a current into vctrl. The noise is taken as flowing all period, so this figure is a bound on noise that flows only during the reset pulses.
- Converter: the front end of c2c with its input balanced, its output noise integrated to 10 GHz and divided by its DC gain and the tap slope.

The operating points are found with KLU and shunts, and each noise deck starts from them with the Sparse solver, because KLU breaks .noise. The analysis runs from 10 kHz to 10 GHz, which bounds the aliases of the edge noise.

## Loop transfer

A kick's edge moves by the sum of h·sqrt(S)·e^(−j2πfτ)·dτ, and the edge sequence, sampled at its edge rate, takes that at the offset plus its aliases at every multiple of the rate. The mean of the four rising output edges of a reference period is then taken against the reference:

| Source | Transfer to the output |
|---|---|
| line stages 1 to 8 | weights 3/4, 3/4, 1/2, 1/2, 1/4, 1/4, 0, 0, less 3/8 H for the loop, which holds t8 |
| refbuf | passes |
| bias (vpg) | 3/8 (1 − H) K / G_0 |
| pump | 3/8 H / (I_cp f_ref) |
| c2c, reference and feedback | 3/8 H, two converters |
| combiner, output buffer | passes, aliases at multiples of 3.2 GHz |

H is the first-order closed loop with the bandwidth K·I_cp·f_ref/(2πC). The PFD's own noise is not in the budget.

## Results

Estimate, kicks on the extraction and device noise on the schematic. The figures in ps rms are integrated from 10 kHz to 100 MHz at 3.2 GHz.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock band, vctrl (V) | 3, 0.662 | 5, 0.573 | 3, 0.542 |
| line gain (ns/V), pump (µA), vctrl node (pF) | 0.875, 183.9, 1.541 | 0.590, 214.7, 1.686 | 1.202, 150.4, 1.403 |
| loop bandwidth (MHz) | 13.29 | 9.56 | 16.41 |
| one stage, one edge (fs rms) | 441 | 446 | 488 |
| combiner, one edge (fs rms) | 300 | 410 | 255 |
| output buffer, one edge (fs rms) | 65 | 92 | 17 |
| converter, one edge (fs rms) | 597 | 663 | 575 |
| largest departure of a doubled kick (%) | 1.92 | 2.68 | 4.20 |
| line stages (ps rms) | 0.273 | 0.275 | 0.297 |
| refbuf (ps rms) | 0.221 | 0.218 | 0.244 |
| bias (ps rms) | 0.341 | 0.255 | 0.370 |
| pump, bound (ps rms) | 0.653 | 0.553 | 0.747 |
| converters (ps rms) | 0.069 | 0.066 | 0.073 |
| combiner (ps rms) | 0.076 | 0.104 | 0.064 |
| output buffer (ps rms) | 0.019 | 0.026 | 0.008 |
| total, noise.rj_rms_ps | 0.822 | 0.714 | 0.923 |
| CPU s: loop gain, device noise, pump, kicks | 14, 30, 1, 98 | 31, 63, 2, 84 | 19, 26, 2, 116 |

The specification's 2.5 ps holds at every corner, with ff the worst at 0.92 ps. The pump leads at every corner, and its figure is the bound with both switches on all period. Up to about 20 MHz the pump sets the phase noise, with its flicker noise below 1 MHz, and above 30 MHz the bias and the line take over. The line's own noise is high-passed by the loop only in part, because the loop holds t8 while the output edges come from t0 to t6.

The noise bench takes its lock point on the line bench's reference and picks the band nearest vmid, so at tt its vctrl (0.662 V) differs from the loop bench's (0.627 V on the loop's own reference).

Each run took 2.4 to 3.1 CPU minutes on a machine shared with other runs, about half of it in the kick transient. Three corners add some 8.5 CPU minutes to CI.

The phase noise by source at the worst corner is in doc/plots/phase_noise.png, drawn by `tclsh doc/noise_plot.tcl RUN_FOLDER CORNER` from the run's phase_noise.txt.

Runs: `signoff sim signoff/titdll.toml noise --corner CORNER --out build/noise/CORNER`.
