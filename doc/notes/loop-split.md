# Loop bench as two runs

The whole transistor loop took 42 CPU minutes for 80 ns at tt and found no operating point at ss and ff, so
bench loop (`tclsh benches/loop.tcl loop`) is the split that the specification allows for a loop run over
30 minutes a corner. Every figure that it prints names its run.

| Run | Blocks | Figures |
|---|---|---|
| band search | transistor line with its loads, one short run a trial band at vmid | lock_code |
| lock band | transistor line, vctrl ramped rail to rail at the loop's 800 MHz reference | lock, start and offset vctrl, start_error_expected_ps |
| settling run | line_b fitted to the lock band, behavioural combiner, outbuf and dividers, transistor c2c, pfd, pump and wincomp, the logic in d_cosim, from 0.1 period off lock | lock_cycles, start_error_ps, logic_enable_ns, logic_lock_end |
| transistor cycles | the whole transistor deck from the line 10 ps short, ten reference cycles | count_4x_edges, correction_sign, static_error_ps, correction_pct, dj_pp_ps, power_mw, step_ps |
| cycles from a tenth of a period | the whole transistor deck from the line 0.1 period off on the lock band's curve, on the side of vmid, ten reference cycles | tenth_start_ps, tenth_correction_pct |
| model side | the behavioural model of bench model (Verilog-A line card of the lock band held at the loop's reference, XSPICE detector, pump and comparator) from the same vctrl | model_start_difference_pct, model_correction_pct, step_agreement_pct, step_sequence_difference_pct |

## Logic in the settling run

The settling run carries the logic as model/logic.sp, built by Verilator through ngspice vlnggen into the run
folder with BIAS_CYCLES = 1. The run starts from preset voltages whose bias has already settled, so the 1 us
bias wait would only cost time. The logic is reset within the reference's first 100 ps, and the band override
of the searched band is written through the register port at every clk_div8 edge from then on, so the
sequencer skips the search and closes the loop after its bias wait. Its band, hold and pfd_en drive the deck. A bench switch holds vctrl at the start voltage until pfd_en rises, because the pump's hold follower
would otherwise pull vctrl to vmid while the sequencer waits. pfd_en rose 46.9 ns into the run at tt, and the
settling figures count from there. The lock flag needs 16 clk_div8 cycles in the window, more than the run
holds, so logic_lock_end is printed and not judged.

The analog blocks keep rst_n and the 4x mode from sources, as in the state run, and the logic has its own reset
source. With the logic's reset pulse and its mode outputs (0 until the reset) on the analog blocks, ngspice lost
an HBT of the monitor converter 40.7 ns into the settling run at ss, with a NaN in its self-heating node. The
same deck with rst_n and the mode from sources ran to its end. Reproduce with
`signoff sim signoff/titdll.toml loop --corner ss`.

## Band and start points

The band is the one the sequencer would choose. The bench emulates the three-bit search at vmid. Each trial is
a short run of the transistor line with its loads at the loop's reference (800 MHz, 50.5 % duty, 40 ps edges)
with vctrl held at vmid, and the early/late flop reads too fast when the rising-edge delay from t0 to t8 is
below one period, which clears the bit. Of the result and the next faster band, the one nearer to one period
at vmid is kept. The lock band is then ramped at the same reference, and its rising-edge curve gives three
control voltages: lock (delay T), start (1.1 T, about 125 ps of error) and offset (T - 10 ps). The bench stops
before any loop run when the band cannot reach 1.1 T or when the curve puts the start error under 100 ps.

At ff the line with its loads finds no operating point for a trial band from scratch, with any shunt or node
set, and the ramp deck none for the lock band. Both therefore hold every node at the end of a 1 us supply ramp
of the line (band 4, vctrl 0.6 V, reference at rest) for their operating point.

The reference's duty and edges and the start of the run matter. In runs at tt minutes apart, band 6 at vmid
read 1282 ps with the line bench's 50 % duty and 20 ps edges, 1258.5 ps with the loop's reference, and
1272.8 ps with the loop's reference when the trial started with every pair switched one way rather than
balanced, because the HBTs then start away from their running temperatures. Other blocks were being edited
at the time, so these differences are indications rather than a controlled comparison.

## Behavioural line

line_b keeps its first-order sections behind a tanh limiter. One behavioural run with a line at each of
21 time constants gives its rising delay at 800 MHz against the time constant, and that function is inverted
at 25 points of the lock band's curve, so the deck carries line_tau(vctrl) as a table. The pump bias ibp over
vctrl comes from a dc sweep of the transistor line, the pole from vctrl to the load gates from .ac at vmid,
and the swing, vmid and the window levels from the same runs. A section slower than about 400 ps against the
1.25 ns period stops passing the reference, so the table is held at its end where the transistor line is
slower than that (only near vctrl = 0 at ss).

## Start of every loop deck

A loop deck started with uic from 0 V at full supplies stops at its first time point with a NaN in an
npn13G2 self-heating node, and the operating point of the whole deck fails at ss and ff even from node sets.
Every loop run therefore starts from the end state of a state run of the same deck:

- The supplies, band and mode ramp up from 0 in 0.2 us with uic (0.1 ns step, stop at 0.3 us), with the
  reference at rest at its common mode, the detector disabled and vctrl pulled to its preset through 1 kohm
  from a bench source. Every line pair ends balanced, so each HBT starts near its running temperature.
- With the line balanced, the combiner, the output buffer and div8 rest balanced too, and in that ramp
  ngspice loses an HBT of outbuf or of the monitor converter at ss. The state run of the transistor deck
  therefore takes those blocks behavioural, and the output path (combiner, its tap loads, outbuf, div8, the
  monitor converter and div4) gets its own state from a 0.2 us ramp with every tap held high, at a step of
  0.02 ns, and from a 50 ns ramp if that fails. Even there the monitor converter is lost at ss with a step of
  0.1 ns, and at ff in the 50 ns ramp.
- The loop run holds every node at the merged state with .ic for its operating point, which then only
  solves the internal nodes of the HBTs, and starts at full supplies with vctrl at its preset. uic from the
  same state fails at the first time point, because the internal nodes of each HBT start at 0 V. The
  reference rests 100 ps and then runs, and the detector is enabled a few reference cycles later.

The output path's HBTs start away from their running temperatures. Their thermal time constant is about
5 ns for one emitter, so this reaches the first of the ten cycles as a slow drift of the output edges.

## Ten transistor cycles

The cycles start with vctrl where the lock band's curve puts the line 10 ps short. The whole deck's line does
not sit exactly on that curve (it ran 7 ps short at tt and 18 ps at ss in the first CI run), and the static
error has been positive, so both add to the step. With the line set long they cancelled it at ff
(doc/notes/loop-step.md). step_ps is the error at the fit's first cycle minus the fitted static error, and the
bench fails when it is under 6 ps. The line still moves over its first four reference edges from the state
(2 ps into the fourth at ss, under 0.1 ps a cycle after), so the detector is enabled at the fourth reference
edge, three cycles before the fit starts. At tt this read a static error of 1.77 ps and a correction of 13.3 %
a cycle, against 1.45 ps and 13.7 % with the detector enabled at the fifth edge, for one cycle less.

The phase errors e_n of the eleven reference edges from enable on are fitted to
e_n = e_s + (e_L - e_s) a^(n - L) for n from L on, by measure::step_fit. static_error_ps is |e_s|, correction_pct is 100 (1 - a),
and correction_sign is 1 when e_(L+1) - e_L has the sign opposite to e_L - e_s. The 4x output edges are counted
over ten reference periods from the first error, with the window placed half a 4x period away from the mean
output phase. dj_pp_ps comes from measure::dj_detrended with the exponential trend a^(1/4) an edge. Power is
the mean of both supplies over the same window.

The agreement row no longer reads these cycles. It compares the cycles from a tenth of a period with the model
started from the same vctrl (doc/notes/loop-tenth-cycles.md). Before that, the model side ran from the
vctrl at which its first error met the first error of these cycles, because its card, fitted on the line
bench's reference, sat 22 to 55 ps off the whole deck at one vctrl.

## Results

The figures at each corner are in doc/results/loop-split.md, and the whole transistor loop at ss, kept as a
long run, in doc/results/loop-whole-ss.md. Runs: `signoff sim signoff/titdll.toml loop --corner ss` and
`TITDLL_LOOP=whole signoff sim signoff/titdll.toml loop --corner ss`.

## Run time

The bench took 20.1, 21.2 and 19.6 minutes at tt, ss and ff in the whole CI run named in README.md, with
all eight cores busy (doc/results/loop-split.md). Against the first CI run, the open-loop run before the cycles
is gone (3 to 4.5 minutes), the cycles run 14.5 reference periods rather than 19.5, the output path's state
run stops 30 ns after its ramp rather than 100 ns, and the settling run's converter tap loads go behavioural
with the line, as the netlist swap always meant. The logic adds 45 ns to the settling run and a Verilator
build (about 2.5 minutes together), and the model side runs its own line card and block figures (2.2 to 2.8
minutes) where the settling deck took about 1.

## Latency of the correction

The first CI run of the split fitted the geometric law from the first edge after enable, and read a static
error of 41 ps at tt and no fit at ss. The errors of its transistor cycles (8.98, 9.04, 8.91, 8.32, 7.83,
7.44 ps at tt) show why: the detector's correction reaches the compared feedback edge only two to three
reference cycles later, because the edges already in the line and the replica amplifier's pole delay it, so
the first cycles carry no correction and the law does not hold there. The fit now starts at cycle L = 3, or
one cycle earlier where the error has already settled by then and no fit contracts. On the same run's cycle
data this gives static errors of 3.9, 4.3 and 5.0 ps and a correction of the right sign at tt, ss and ff,
with fit residuals of 0.01 to 0.04 ps. Reproduce with `signoff sim signoff/titdll.toml loop --corner tt`.
