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

RESULTS_TABLE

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

CPU_TABLE

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE on the kit's devices; `line.sp` and `titdll.sp` are the levels above the leaves |
| `benches/` | the ngspice decks and Tcl benches, the measurement library `measure.tcl` and the behavioural blocks used to close the loop first |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | known-answer tests of the measurements and the netlist check; test inputs in `tests/cases` |
| `doc/` | the design review, design notes in `doc/notes`, plots and their script |
