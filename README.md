# titdll

titdll is an edge-combining multiplying delay-locked loop in IHP SG13G2. It makes the 3.2 GHz forwarded clock
of a chiplet die-to-die transmitter from an 800 MHz differential reference, and divides its own output for an
on-chip edge-count monitor. An eight-stage CML delay line on npn13G2 is locked to one reference period, and a
CML combiner builds 0.8, 1.6 or 3.2 GHz from the rising crossings of its taps.

The line is ratio-set. The stage swing, the v2i range and the comparator window all come from one PTAT unit
current through matched rppd resistors, and the stage delay is an rppd times the node capacitance, which
in the drawn line is the tap wiring itself, so the reference's temperature slope cancels. Within a band vctrl moves the delay by a bounded amount, so a loop
closed in the searched band cannot reach half or twice the period.

```
refp/n ─► refbuf ─┬─► st1 ─► st2 ─► ··· ─► st8 ─► c2c_fb ──► pfd ─► pump ─► vctrl (cap_cmim)
                  │   t0 = refbuf output, t1..t8 = stage outputs     ▲          ├─► v2i ─► stage tails
                  └─► c2c_ref ──────────────────┬────────────────────┘          └─► wincomp ─► logic
                                                 └─► logic clock, early/late, harmonic and window samplers
ireference ─► banddac (band[2:0]) ─► linebias (replica, v2i) ─► stage tails and PMOS load gates
t0..t7 ─► combiner (t_k · not t_k+m, OR tree, mode) ─► outbuf ─► outp/n
                               └─► div8 (CML) ─► c2c_mon ─► div4 (CMOS) ─► mon_clk ─► logic counter
rtl/titdll_logic: clk_ref ÷ 8, bias wait, band search, lock and loss of lock, drift tracking, monitor, registers
```

## Results

The figures below come from one whole CI run (`bash .ci/run` on a clean clone of commit b3de0a1, eight cores,
at most four benches at once), each from the bench named beside it. "extraction" means transistor-level
ngspice runs in which the drawn line and combiner is its capacitance extraction (`make layout`) and every
other block its hand-written netlist in `circuits/` with junction areas and estimated wire loads; in the decks
that measure the line (the line and fit benches, the model bench's line cards, the loop bench's band search,
lock band curve and bias run) the extraction is its line view, which leaves out the combiner's followers,
pulse and OR gates and output XOR, two levels and more from any tap (doc/notes/line_combiner-line-view.md);
"schematic" means runs of the netlists alone; "model" means the behavioural model (`model/`: the Verilog-A
line fitted at the corner, XSPICE blocks, the logic of `rtl/` in d_cosim); "settling run" means the fitted
behavioural line, combiner and dividers with transistor converters, detector, pump and comparator and the
logic in d_cosim; "transistor cycles" means ten reference cycles of the whole transistor deck with the whole
extracted block. tt is 27 °C at 1.2 V and 2.5 V, ss 125 °C at 1.14 V and 2.375 V with the slow bipolar,
resistor and MIM models, ff −40 °C at 1.26 V and 2.625 V with the fast ones.

In that run `signoff run signoff/line_combiner.toml` ended SIGNOFF PASS with its planted layout fault caught,
and `signoff run signoff/titdll.toml` ended SIGNOFF OPEN (not signed off): every row that it did not sign off
stands in `signoff/pending` with its reason, and the three planted faults of `tests/faults` were caught.
After that run only this file, `signoff/pending` and `doc/notes/ci-time.md` changed; the plots in `doc/plots` (tuning curves and
settling run at tt, layout) are drawn from that run's folders (`tclsh doc/plots.tcl build/signoff/titdll/spec`).

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| drawn block: DRC errors, LVS, area | 0, match | 0, match, 206,750 µm² | | | line_combiner.toml, layout |
| drawn block: 3.2 GHz duty at its own lock point (%) | 45 to 55 | 47.59 | 45.56 | 48.25 | drawn, extraction |
| lowest reference in the window (MHz) | ≤ 760 | 475.5 | 441.2 | 514.1 | line, extraction |
| highest reference in the window (MHz) | ≥ 840 | 1156.2 | 1021.2 | 1273.4 | line, extraction |
| overlap of adjacent bands | ≥ 0.333 | 0.456 | 0.400 | 0.470 | line, extraction |
| tuning within a band (%) | ≤ 30 | 20.5 | 17.6 | 22.1 | line, extraction |
| vctrl-to-delay bandwidth (MHz) | ≥ 60 | 95.7 | 80.7 | 107.5 | line, extraction (own row) |
| band and vctrl of lock at 800 MHz | | 3, 0.627 V | 5, 0.638 V | 2, 0.593 V | loop, extraction |
| phase error the loop starts from (ps) | ≥ 100 | 125.6 | 125.0 | 125.8 | loop, settling run |
| reference cycles in lock at the end (±20 ps) | ≥ 20 | 30 | 32 | 32 | loop, settling run |
| 4x edges in ten transistor cycles | 40 | 40 | 40 | 40 | loop, transistor cycles (own row) |
| sign of the correction | 1 | 1 | 1 | 1 | loop, transistor cycles (own row) |
| step the cycles start from, against the fitted e_s (ps) | ≥ 6 (bench check) | −13.8 | −16.6 | −11.1 | loop, transistor cycles |
| static phase error, fitted e_s (ps) | ≤ 20 | 4.31 | 4.59 | 4.53 | loop, transistor cycles |
| 3.2 GHz deterministic jitter, trend removed (ps pp) | ≤ 25 | 6.45 | 7.34 | 6.46 | loop, transistor cycles |
| power in 4x mode, monitor included (mW) | ≤ 60 at tt | 50.28 | 41.53 | 62.12 | loop, transistor cycles |
| correction a cycle, transistors and model (%) | | 8.97, 10.02 | 6.19, 7.74 | 13.11, 12.19 | loop, transistor cycles and model |
| model against transistors, correction a cycle (%) | ≤ 20 | 11.68 | 24.99 | 7.00 | loop, unmet at ss |
| loop bandwidth at the lock points of 760, 800, 840 MHz (MHz) | 8 to 20 | 12.8 to 14.1 | 9.1 to 9.9 | 16.4 to 18.5 | fit, extraction |
| loop bandwidth over vwlo, vmid, vwhi of the bands in use (MHz) | 8 to 20 | 8.05 to 14.2 | 4.84 to 9.68 | 10.6 to 18.2 | fit (own row), unmet at ss |
| 3.2 GHz duty, worst cycle over six mismatch samples (%) | 45 to 55 | 41.19 to 46.00 | 36.33 to 42.83 | 42.39 to 53.56 | combiner, extraction, unmet (**) |
| 3.2 GHz duty without mismatch, T − 8 ps to T + 8 ps (%) | | 46.84 | 45.11 | 47.26 | combiner, extraction |
| 0.8 GHz duty without mismatch (%) | | 50.98 | 51.08 | 50.91 | combiner, extraction |
| output in 1x, 2x, 4x at 800 MHz (GHz) | ±0.5 % | 0.800, 1.600, 3.201 | 0.800, 1.600, 3.201 | 0.800, 1.600, 3.201 | combiner, extraction |
| PFD reset loop at 840 MHz (ns) | < 0.6 | 0.375 | 0.520 | 0.272 | pfd, schematic (own row) |
| lock window edges, early and late (ps) | 30 to 100 | 65, 63 | 83, 79 | 45, 41 | pfd, schematic (own rows) |
| wrong-sign net charge at ±0.05, 0.1, 0.4 T | 0 | 0 | 0 | 0 | pfd, schematic (own row) |
| UP and DN mismatch, lowest and highest bias, both window edges (%) | ≤ 1 | 0.125 | 0.200 | 0.120 | pfd, schematic (own row) |
| pump headroom above saturation (mV) | ≥ 20 | 199.6 | 34.4 | 275.8 | pfd, schematic (own row) |
| monitor division ratio at 4 GHz | 31.99 to 32.01 | 31.9993 | 31.9992 | 31.9993 | divider, schematic |
| comparator trips, low and high side, at −40 and 125 °C | 1 and 1 | 1, 1 | 1, 1 | 1, 1 | comparator, schematic |
| lock flag after reset release, worst of 760, 800, 840 MHz (µs) | ≤ 5 | 2.282 | 2.271 | 2.271 | model |
| lock flag falls through the −40 to 125 °C ramp and back | 0 | 0 | 0 | 0 | model |
| phase error through the ramp (ps) | ≤ 40 | 2.9 | 3.4 | 3.8 | model (*) |
| monitor count in 1x, 2x, 4x | 64, 128, 256 ± 1 | 64, 128, 256 | 64, 128, 256 | 64, 128, 256 | model |
| monitor flag, every mode clean | 0 | 0 | 0 | 0 | model |
| monitor flag, each of 16 stuck taps at 49.5 and 50.5 % duty | 1 | 1 | 1 | 1 | model |
| monitor flag with a dead output | 1 | 1 | 1 | 1 | model (own row) |
| 1.4 GHz reference: cal_fail, lock | 1, 0 | 1, 0 | 1, 0 | 1, 0 | model (own rows) |
| logic bench: failed checks, cases | 0, ≥ 6 | 0, 31 | | | logic, RTL in Verilator |
| reset test: outputs unknown after reset | 0 | 0 | | | reset, RTL in Icarus |

(*) The ramp error is the largest phase error the model's detector saw outside the 200 ns after each band
step, plus the 0.5 ps to which the line model times the compared crossings (doc/notes/model-run-time.md).

(**) Five samples at each corner; the sixth found no lock band at every corner, with about 90 mV of offset
on t8. The drawn block's duty without mismatch is the row of its own configuration above; the combiner
bench's nominal reads lower because its lock runs sit at T − 8 ps to T + 8 ps (doc/notes/combiner-duty-attempts.md,
doc/notes/line_combiner-pulse-swing.md).

The drawn block is 390 by 530 µm. Its taps carry about 80 fF of wiring each, evened out to 0.4 fF on total
plus p to n capacitance, and that wiring is the stage's node capacitance (doc/notes/line_combiner-tap-loads.md).
The ten transistor cycles start with the line 10 ps short of the lock point on the lock band's curve, and the
bench fails when the step from their first fitted cycle to the fitted static error is under 6 ps; they take
time steps of up to 3 ps (doc/notes/loop-cycle-step.md). The settling run lasts 130 ns, some 66 reference
cycles past the logic's pfd_en (doc/notes/loop-settle-length.md). The model side of the agreement is the
behavioural model of bench model started at the transistor cycles' first error.

Every figure that is not met, and every part of the specification that is not built, is listed with its
reason in `signoff/pending`: the duty on the extraction, the bandwidth over the window edges, the model
agreement at ss, CI's wall time against its 30-minute aim, the noise budget, the logic's flow, the datasheet, sweeps and crossings.

## Use

Two commands do all the set-up and work on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make loop` | the loop bench at the typical corner (band search, settling run, ten transistor cycles) |
| `make test` | the tests of the measurement scripts, the benches' procedures and the netlists (`tests/all.tcl`) |

`make layout` draws the line and combiner in Magic (`layout/line_combiner.tcl`), writes
`build/layout/line_combiner.gds`, extracts it and writes the netlist that every bench holding the line
simulates (`layout/extraction.tcl` joins Magic's MOS fingers and drops the rppd body nodes); every bench
target runs it first. `make gds` only draws.

Both run `.ci/setup` first, which installs what is missing, as `.ci/run` does. `make line`, `make pfd`,
`make combiner`, `make divider`, `make comparator`, `make fit`, `make model`, `make logic` and `make reset` run
one bench at one corner (`CORNER=ss` for another). `make loop-whole CORNER=ss` runs the whole transistor loop
(34 CPU minutes at ss, schematic, in the run recorded in `doc/results/loop-whole-ss.md`), `make loop-closure` repeats the behavioural-first closure,
whose figures print as `closure_*` so that no row is judged on them, and `make plots` redraws `doc/plots`.

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches at every
corner and holds each figure to the limits of the specification, which are in `signoff/titdll.limits.toml`.
`make signoff` runs it whole. The last line of its output is the verdict, and only SIGNOFF PASS is signed
off. `signoff/line_combiner.toml` signs off the drawn block alone (DRC, LVS, its extraction and the duty row
of `signoff/line_combiner.limits.toml`). It also needs ngspice 45, OpenVAF, Icarus Verilog, Verilator, Yosys,
Magic, Netgen, KLayout, the ihp-sg13g2 kit under `PDK_ROOT`, and tclsh with tcllib and gnuplot, which
`.ci/setup` installs or checks.

## Run time

Minutes of each bench from the same CI run, as the wall time of its single-threaded runs on eight loaded
cores, which is close to their CPU time:

| Bench | a run at tt | all runs at tt, ss and ff |
|---|---|---|
| line | 4.3 | 14.9 |
| loop | 18.1 | 57.4 |
| combiner | 2.8 without mismatch, 1.5 to 2.6 a sample | 45.3 (21 runs) |
| pfd | 1.3 | 4.0 |
| fit | 2.3 | 8.7 |
| model | 11.2 | 37.6 |
| divider | 0.3 | 1.2 |
| comparator | 0.5 for both temperatures | 1.6 |
| logic, reset | 0.6 | 0.6 |
| drawn (signoff/line_combiner.toml) | 0.8 | 2.9 |

The whole CI run took 59.8 minutes of wall time, against the 30 that CI aims at, and 190 CPU minutes (user and
system time of all that `.ci/run` ran, which it prints at its end), within the 200 CPU minutes that CI may
take on a machine of two cores; the three planted faults of titdll took 11.8 minutes of wall time of that.
`.ci/run` signs off with at most four benches at once: with all eight cores busy each deck took about a
seventh more CPU than with two, and the CI run of 65bc569, the same code on eight busy cores, took 213 CPU
minutes in 40.0 minutes (doc/notes/ci-time.md). The line decks on the line view
(doc/notes/line_combiner-line-view.md), the loop's bias and state runs without failed tries, the transistor
cycles at 3 ps (doc/notes/loop-cycle-step.md) and the combiner's search starting from the extraction's lock
points took CI from 241 CPU minutes in the run of 697e45a to this.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE on the kit's devices; `line.sp` and `titdll.sp` are the levels above the leaves, and `titdll.sp` also holds the top `titdll` with the register ports |
| `rtl/` | the logic in SystemVerilog: sequencer, monitor, registers, synchronisers |
| `layout/` | the Magic script of the drawn line and combiner, the reduction of its extraction and the generator of its tap trims |
| `model/` | the behavioural model: the Verilog-A line, XSPICE detector, pump, comparator, combiner and dividers, and the d_cosim view of the logic |
| `benches/` | the ngspice decks and Tcl benches, the measurement library `measure.tcl`, the shared ngspice procedure `spice.tcl` and the behavioural blocks of the settling run |
| `signoff/` | the sign-off configurations of titdll and of the drawn block, the locked limits and the pending list |
| `tests/` | tests of the measurements, bench procedures and netlists; the logic benches in `tests/logic`, planted faults in `tests/faults`, test inputs in `tests/cases` |
| `doc/` | the design review, design notes in `doc/notes`, recorded long runs in `doc/results`, plots and their script |
