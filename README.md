# titdll

titdll is an edge-combining multiplying delay-locked loop in IHP SG13G2. It makes the 3.2 GHz forwarded clock
of a chiplet die-to-die transmitter from an 800 MHz differential reference, and divides its own output for an
on-chip edge-count monitor. An eight-stage CML delay line on npn13G2 is locked to one reference period, and a
CML combiner builds 0.8, 1.6 or 3.2 GHz from the rising crossings of its taps.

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
t0..t7 ─► combiner (t_k · not t_k+m, OR tree, mode) ─► outbuf ─► outp/n
                               └─► div8 (CML) ─► c2c_mon ─► div4 (CMOS) ─► mon_clk ─► logic counter
rtl/titdll_logic: clk_ref ÷ 8, bias wait, band search, lock and loss of lock, drift tracking, monitor, registers
```

## Results

The figures below come from one whole CI run (`bash .ci/run` on a clean clone of commit f6204dc, eight
cores), each from the bench named beside it. "schematic" means transistor-level ngspice runs of the
hand-written netlists in `circuits/` with junction areas and estimated wire loads; "model" means the
behavioural model (`model/`: the Verilog-A line fitted at the corner, XSPICE blocks, the logic of `rtl/` in
d_cosim); "settling run" means the fitted behavioural line, combiner and dividers with transistor converters,
detector, pump and comparator and the logic in d_cosim; "transistor cycles" means ten reference cycles of the
whole transistor deck. Nothing is extracted yet. tt is 27 °C at 1.2 V and 2.5 V, ss 125 °C at 1.14 V and
2.375 V with the slow bipolar, resistor and MIM models, ff −40 °C at 1.26 V and 2.625 V with the fast ones.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| lowest reference in the window (MHz) | ≤ 760 | 476.5 | 432.4 | 535.0 | line, schematic |
| highest reference in the window (MHz) | ≥ 840 | 1169 | 996.3 | 1343 | line, schematic |
| overlap of adjacent bands | ≥ 0.333 | 0.494 | 0.418 | 0.516 | line, schematic |
| tuning within a band (%) | ≤ 30 | 20.9 | 17.5 | 23.1 | line, schematic |
| vctrl-to-delay bandwidth (MHz) | ≥ 60 | 167 | 139 | 187 | line, schematic (own row) |
| band searched at vmid, vctrl of lock at 800 MHz | | 3, 0.635 V | 6, 0.609 V | 2, 0.571 V | loop, schematic |
| phase error the loop starts from (ps) | ≥ 100 | 125.9 | 125.6 | 125.7 | loop, settling run |
| reference cycles in lock at the end (±20 ps) | ≥ 20 | 26 | 25 | 31 | loop, settling run |
| 4x edges in ten transistor cycles | 40 | 40 | 40 | 40 | loop, transistor cycles (own row) |
| sign of the correction | 1 | 1 | 1 | 1 | loop, transistor cycles (own row) |
| step the cycles start from, against the fitted e_s (ps) | ≥ 6 (bench check) | −14.0 | −11.3 | −18.2 | loop, transistor cycles |
| static phase error, fitted e_s (ps) | ≤ 20 | 1.77 | 1.11 | 2.48 | loop, transistor cycles |
| 3.2 GHz deterministic jitter, trend removed (ps pp) | ≤ 25 | 10.01 | 9.66 | 14.01 | loop, transistor cycles |
| power in 4x mode, monitor included (mW) | ≤ 60 at tt | 45.03 | 38.02 | 54.98 | loop, transistor cycles |
| correction a cycle, transistors and model (%) | | 13.32, 11.16 | 11.02, 9.82 | 15.71, 13.63 | loop, transistor cycles and model |
| model against transistors, correction a cycle (%) | ≤ 20 | 16.2 | 10.9 | 13.3 | loop, transistor cycles against the model |
| loop bandwidth at the lock points of 760, 800, 840 MHz (MHz) | 8 to 20 | 14.1 to 15.1 | 10.6 to 11.8 | 17.3 to 18.5 | fit, schematic blocks |
| loop bandwidth over vwlo, vmid, vwhi of the bands in use (MHz) | 8 to 20 | 8.1 to 15.2 | 7.0 to 11.8 | 10.4 to 20.2 | fit (own row), unmet |
| 3.2 GHz duty, worst cycle over six mismatch samples (%) | 45 to 55 | 45.37 to 54.06 | 42.28 to 55.07 | 46.24 to 53.68 | combiner, schematic, unmet at ss |
| 3.2 GHz duty without mismatch, T − 8 ps to T + 8 ps (%) | | 48.53 | 48.05 | 48.54 | combiner, schematic |
| 0.8 GHz duty without mismatch (%) | | 50.83 | 50.97 | 50.73 | combiner, schematic |
| output in 1x, 2x, 4x at 800 MHz (GHz) | ±0.5 % | 0.800, 1.600, 3.202 | 0.800, 1.600, 3.202 | 0.800, 1.600, 3.201 | combiner, schematic |
| PFD reset loop at 840 MHz (ns) | < 0.6 | 0.375 | 0.520 | 0.272 | pfd, schematic (own row) |
| lock window edges, early and late (ps) | 30 to 100 | 65, 63 | 83, 79 | 45, 41 | pfd, schematic (own rows) |
| wrong-sign net charge at ±0.05, 0.1, 0.4 T | 0 | 0 | 0 | 0 | pfd, schematic (own row) |
| UP and DN mismatch, lowest and highest bias, both window edges (%) | ≤ 1 | 0.125 | 0.200 | 0.120 | pfd, schematic (own row) |
| pump headroom above saturation (mV) | ≥ 20 | 199.6 | 34.4 | 275.8 | pfd, schematic (own row) |
| monitor division ratio at 4 GHz | 31.99 to 32.01 | 31.9993 | 31.9992 | 31.9993 | divider, schematic |
| comparator trips, low and high side, at −40 and 125 °C | 1 and 1 | 1, 1 | 1, 1 | 1, 1 | comparator, schematic |
| lock flag after reset release at 760, 800, 840 MHz (µs) | ≤ 5 | 2.28, 2.14, 2.05 | 2.25, 2.14, 2.04 | 2.28, 2.16, 2.06 | model |
| lock flag falls through the −40 to 125 °C ramp and back | 0 | 0 | 0 | 0 | model |
| phase error through the ramp (ps) | ≤ 40 | 2.9 | 3.7 | 4.3 | model (*) |
| monitor count in 1x, 2x, 4x | 64, 128, 256 ± 1 | 64, 128, 256 | 64, 128, 256 | 64, 128, 256 | model |
| monitor flag, every mode clean | 0 | 0 | 0 | 0 | model |
| monitor flag, each of 16 stuck taps at 49.5 and 50.5 % duty | 1 | 1 in all 32 | 1 in all 32 | 1 in all 32 | model |
| monitor flag with a dead output | 1 | 1 | 1 | 1 | model (own row) |
| 1.4 GHz reference: cal_fail, lock | 1, 0 | 1, 0 | 1, 0 | 1, 0 | model (own rows) |
| logic bench: failed checks, cases | 0, ≥ 6 | 0, 31 | | | logic, RTL in Verilator |
| reset test: outputs unknown after reset | 0 | 0 | | | reset, RTL in Icarus |

(*) The ramp error is the largest phase error the model's detector saw outside the 200 ns after each band
step, plus the 0.5 ps to which the line model times the compared crossings (doc/notes/model-run-time.md).

The ten transistor cycles start with the line 10 ps short of the lock point on the lock band's curve, and the
bench fails when the step from their first fitted cycle to the fitted static error is under 6 ps. The model
side of the agreement is the behavioural model of bench model started at the transistor cycles' first error;
at one vctrl its line card sits 22 to 55 ps away from the whole deck's line (doc/notes/model-step-response.md).
In the settling run the logic closes the loop on the band override after a bias wait of one cycle; its lock
flag needs 16 clk_div8 cycles in the window and is still low at the end of the run.

Every figure that is not met, and every part of the specification that is not built, is listed with its
reason in `signoff/pending`: the duty at ss (four attempts), the bandwidth over the window edges (five
attempts at the v2i), the noise budget, the logic's flow, the layout, the datasheet, sweeps and crossings. In
that run `signoff run` caught each of the three planted faults of `tests/faults` (half the pump bias copy,
which drops the loop bandwidth at ss; the divide-by-four's second flop on the wrong clock; an inward
comparator trip at code 0 taken as a failed calibration).

## Use

Two commands do all the set-up and work on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make loop` | the loop bench at the typical corner (band search, settling run, ten transistor cycles) |
| `make test` | the tests of the measurement scripts, the benches' procedures and the netlists (`tests/all.tcl`) |

Both run `.ci/setup` first, which installs what is missing, as `.ci/run` does. `make line`, `make pfd`,
`make combiner`, `make divider`, `make comparator`, `make fit`, `make model`, `make logic` and `make reset` run
one bench at one corner (`CORNER=ss` for another). `make loop-whole CORNER=ss` runs the whole transistor loop
(34 CPU minutes at ss, schematic, in the run recorded in `doc/results/loop-whole-ss.md`), `make loop-closure` repeats the behavioural-first closure,
whose figures print as `closure_*` so that no row is judged on them, and `make plots` redraws `doc/plots`.

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches at every
corner and holds each figure to the limits of the specification, which are in `signoff/titdll.limits.toml`.
`make signoff` runs it whole. The last line of its output is the verdict, and only SIGNOFF PASS is signed
off. It also needs ngspice 45, OpenVAF, Icarus Verilog, Verilator, Yosys, the ihp-sg13g2 kit under
`PDK_ROOT`, and tclsh with tcllib and gnuplot, which `.ci/setup` installs or checks.

## Run time

Minutes of each bench from the same CI run, as the wall time of its single-threaded runs on eight fully loaded
cores, which is close to their CPU time:

| Bench | a run at tt | all runs at tt, ss and ff |
|---|---|---|
| line | 3.7 | 11.9 |
| loop | 20.1 | 61.0 |
| combiner | 3.4 without mismatch, 1.2 to 2.0 a sample | 41.8 (21 runs) |
| pfd | 1.3 | 4.7 |
| fit | 2.3 | 7.7 |
| model | 11.9 | 35.8 |
| divider | 0.6 | 1.5 |
| comparator | 0.7 for both temperatures | 2.2 |
| logic, reset | 0.6 | 0.6 |

The whole CI run took 30 minutes of wall time and 175 CPU minutes (user and system time of all that
`.ci/run` ran, which it prints at its end), within the 200 CPU minutes that CI may take on a machine of two
cores; the three planted faults took 3.9 minutes of wall time of that. The loop bench, at about 20 minutes a
corner, sets the wall time: its settling run with the logic takes about 6 and its ten transistor cycles
about 7 (doc/results/loop-split.md).

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE on the kit's devices; `line.sp` and `titdll.sp` are the levels above the leaves, and `titdll.sp` also holds the top `titdll` with the register ports |
| `rtl/` | the logic in SystemVerilog: sequencer, monitor, registers, synchronisers |
| `model/` | the behavioural model: the Verilog-A line, XSPICE detector, pump, comparator, combiner and dividers, and the d_cosim view of the logic |
| `benches/` | the ngspice decks and Tcl benches, the measurement library `measure.tcl`, the shared ngspice procedure `spice.tcl` and the behavioural blocks of the settling run |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements, bench procedures and netlists; the logic benches in `tests/logic`, planted faults in `tests/faults`, test inputs in `tests/cases` |
| `doc/` | the design review, design notes in `doc/notes`, recorded long runs in `doc/results`, plots and their script |
