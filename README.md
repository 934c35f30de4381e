# titdll

titdll is an edge-combining multiplying delay-locked loop in IHP SG13G2. It makes the 3.2 GHz forwarded clock
of a chiplet die-to-die transmitter from an 800 MHz differential reference, and divides its own output for an
on-chip edge-count monitor. An eight-stage CML delay line on npn13G2 is locked to one reference period, and a
CML XOR combiner builds 0.8, 1.6 or 3.2 GHz from its taps.

The line is ratio-set. The stage swing, the v2i range and the comparator window all come from one PTAT unit
current through matched rppd resistors, and the stage delay is an rppd times a MIM capacitor, so the
reference's temperature slope cancels. Within a band vctrl moves the delay by a bounded amount, so a loop
closed in the searched band cannot reach half or twice the period.

```
refp/n ─► refbuf ─┬─► st1 ─► st2 ─► ··· ─► st8 ─► c2c_fb ──► pfd ─► pump ─► vctrl (cap_cmim)
                  │   t0 = refbuf output, t1..t8 = stage outputs     ▲          ├─► v2i ─► stage tails
                  └─► c2c_ref ──────────────────┬────────────────────┘          └─► wincomp ─► logic
                                                 └─► logic clock, early/late, harmonic and window samplers
ireference ─► banddac (band[2:0]) ─► linebias (replica, v2i) ─► stage tails and PMOS load gates
t0..t3 ─► combiner (mode) ─► outbuf ─► outp/n
                               └─► div8 (CML) ─► c2c_mon ─► div4 (CMOS) ─► mon_clk ─► logic counter
```

## Results

All figures below are from the schematic. Unless a note below says otherwise they come from one whole
`signoff run` (the CI script, on commit 62132ab, runs in `build/signoff/titdll/spec/BENCH/CORNER`). tt is 27 °C at 1.2 V and 2.5 V, ss 125 °C at 1.14 V and 2.375 V with
the slow bipolar, resistor and MIM models, ff −40 °C at 1.26 V and 2.625 V with the fast ones.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| lowest reference in the window (MHz) | ≤ 760 | 490.8 | 441.1 | 555.8 | line |
| highest reference in the window (MHz) | ≥ 840 | 1207 | 1025 | 1395 | line |
| overlap of adjacent bands | ≥ 0.333 | 0.507 | 0.434 | 0.523 | line |
| tuning within a band (%) | ≤ 30 | 21.5 | 18.1 | 23.5 | line |
| vctrl-to-delay bandwidth (MHz) | ≥ 60 | 167 | 139 | 187 | line (own row) |
| band and vctrl of lock at 800 MHz | | 3, 0.611 V | 5, 0.588 V | 2, 0.564 V | line |
| line gain at lock (ns/V) | | 1.01 | 0.66 | 1.38 | line |
| loop: reference cycles in lock at the end (±20 ps) | ≥ 20 | 39 | no run | no run | loop |
| loop: phase error it starts from (ps) | ≥ 100 | 126.9 | no run | no run | loop |
| loop: static phase error (ps) | ≤ 20 | 3.6 | no run | no run | loop |
| loop: 3.2 GHz deterministic jitter, peak to peak (ps) | ≤ 25 | 11.5 | no run | no run | loop |
| loop: power in 4x mode, monitor included (mW) | ≤ 60 | 39.2 | | | loop |
| 3.2 GHz duty, no mismatch (%) | | 52.1 | 52.1 | 52.0 | combiner |
| 3.2 GHz duty, worst cycle over six mismatch seeds (%) | 45 to 55 | 39.5 to 66.2 | 38.2 to 68.3 | 39.9 to 64.9 | combiner, unmet |
| output in 1x, 2x, 4x at 800 MHz (GHz) | ±0.5 % | 0.800, 1.600, 3.200 | 0.800, 1.600, 3.200 | 0.800, 1.600, 3.200 | combiner |
| PFD reset loop at 840 MHz (ns) | < 0.6 | 0.402 | 0.555 | 0.293 | pfd (own row) |
| lock window edges, early and late (ps) | 30 to 100 | 51, 55 | 65, 71 | 33, 39 | pfd (own rows) |
| wrong-sign net charge at ±0.05, 0.1, 0.4 T | 0 | 0 | 0 | 0 | pfd (own row) |
| UP and DN mismatch at the window edges (%) | ≤ 1 | 0.04 | 0.14 | 0.04 | pfd (own row) |
| monitor division ratio at 4 GHz | 31.99 to 32.01 | 31.9993 | 31.9992 | 31.9993 | divider |
| comparator trips, sweep up and back, at −40 and 125 °C | 2 | 2, 2 | 2, 2 | 2, 2 | comparator |

The loop finds no operating point at ss and ff yet, so its rows there stand in `signoff/pending`. In the whole
CI run the divider and comparator benches stopped at the netlist, because the kit cells they place were looked
for in `circuits/`. The configuration was mended after that run. The comparator bench now also holds the v2i
input of linebias at its lock value, since a swept v2i stalled the transient at ss and −40 °C. Both benches
were then run alone with `signoff sim` at tt, ss and ff, and their figures above come from those runs.


Figures marked schematic come from transistor-level ngspice runs of the hand-written netlists in `circuits/`,
with junction areas and estimated wire loads. Nothing is extracted yet, and the behavioural model is not built,
so no figure here comes from a layout or from the model. The logic is not built either, so the loop run
presets band 3 (or the band found by the line measurement), 4x mode, hold low and the detector enable, as the
sequencer would leave them after the band search.

Every figure that is not met, and every part of the specification that is not built, is listed with its
reason in `signoff/pending`.

## Use

Two commands do all the set-up and work on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make loop` | the closed loop on transistors at the typical corner, printing its lock figures |
| `make test` | the tests of the measurement scripts and of the netlists (`tests/all.tcl`) |

`make line`, `make pfd`, `make combiner`, `make divider` and `make comparator` run one bench at one corner
(`CORNER=ss` for another). `make loop-closure` repeats the behavioural-first closure of the loop, and
`make plots` redraws the two plots in `doc/plots` from the tt runs of `make loop` and `make line`.

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches at every
corner and holds each figure to the limits of the specification, which are in `signoff/titdll.limits.toml`.
`make signoff` runs it whole. The last line of its output is the verdict, and only SIGNOFF PASS is signed off.
It also needs ngspice 45, the ihp-sg13g2 kit under `PDK_ROOT`, tclsh with tcllib and gnuplot, which `.ci/run`
installs or checks.

## Run time

CPU time of one run of each bench, from that whole run on eight cores shared by all benches (the
loop ran beside the other benches, so alone it is faster):

| Bench | CPU a run at tt |
|---|---|
| line | about 5 min (301 s alone) |
| loop | about 42 min, of which the transient of 80 ns at 1.5 ps is about 40 min |
| combiner | 2 to 5 min a sample |
| pfd | about 2 min |
| divider | under 1 min |
| comparator | under 1 min a temperature |

The whole CI run took 44 minutes of wall time on eight cores. The loop run exceeds the 30 minutes a corner
for which the specification allows a single transistor run; the split into a behavioural settling run and
ten transistor cycles needs the model, which is not built yet.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE on the kit's devices; `line.sp` and `titdll.sp` are the levels above the leaves |
| `benches/` | the ngspice decks and Tcl benches, the measurement library `measure.tcl` and the behavioural blocks used to close the loop first |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | known-answer tests of the measurements and the netlist check; test inputs in `tests/cases` |
| `doc/` | the design review, design notes in `doc/notes`, plots and their script |
