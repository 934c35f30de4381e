# Behavioural model of the loop

The model closes the loop of titdll around the Verilog-A line (model/line.va) with XSPICE blocks for the
detector, pump, comparator, combiner and dividers, and with the logic of rtl/ in d_cosim. It runs in ngspice
from `tclsh benches/loop.tcl model`, which measures the blocks at the corner first and then makes every model
run of the specification's model rows.

## Blocks

| File | Block | Parameters taken from |
|---|---|---|
| model/line.va | line, pump bias at ibp, window levels | card of benches/fit.tcl: every band at −40, 27 and 125 °C at the corner |
| model/converter.sp | c2c of each tap | 30 ps, common to every tap, so it drops out |
| model/detector.sp | two detector flip-flops, NOR reset, enable retimed on the falling reference edge, early/late, harmonic and window samplers | window edges and reset loop from the pfd bench's decks |
| model/pump.sp | pump into the loop capacitor, hold to vmid | gain over ibias and vctrl node capacitance from the pump deck of benches/fit.tcl, at the corner's lowest, middle and highest ibias (bias deck of the pfd bench) and at vwlo, vmid and vwhi |
| model/wincomp.sp | window comparator | thresholds from the line card |
| model/combiner.sp | rising-crossing pulses ORed for 4x and 2x, t0 for 1x | gate delay 5 ps |
| model/divider.sp | div8 and div4 to mon_clk | gate delay 5 ps |
| model/logic.sp | rtl/titdll_logic.sv in d_cosim, digital core and a view with CMOS ports | Verilator build of the run |

The pump delivers pump_gain · ibias, with ibias the current that the line sinks at ibp, so the current follows
band, vctrl and temperature as in the transistor loop. pump_gain is the mean of the nine measured ratios. At
tt the present pump gives 1.0 to 1.25 times ibias over those points (mean 1.11) into 1.48 pF. The reset delay
of the detector is what the measured reset loop leaves after two flip-flop delays of 20 ps and two gate delays
of 5 ps. Every XSPICE gate, flip-flop and bridge has its delay set. The loop bench's step response from a tenth of a period
replaces pump_gain with the mean charge of a pump run at the step's own vctrl, ibias and error
(model::step_pump_gain, doc/notes/loop-tenth-cycles.md).

The logic runs under Verilator. Icarus gave the same lock time in a cold start at 800 MHz but cost about 1.6 s
a simulated microsecond more, because d_cosim calls it on both edges of the 800 MHz reference. The Verilator build takes about 15 s a
run. The bench pulses rst_n low from 2 ns to 20 ns: with rst_n low from time zero, the asynchronous resets of
rtl/ see no falling edge in an event simulator and Icarus leaves the logic unknown.

## Runs

| Run | Reference | Length | Step | Figures |
|---|---|---|---|---|
| cold760, cold800, cold840 | 760, 800, 840 MHz, 50.5 % | 6 µs | bounded, 0.5 ps past t0 and t8, 200 ps at most | lock_us, from reset release to the lock flag |
| monitor505 | 800 MHz, 50.5 % | 4.5 µs to lock, then 3 µs a window | 40 ps | count_1x, count_2x, count_4x, monitor_flag, dead_output_flag, stuck_tap_flag |
| monitor495 | 800 MHz, 49.5 % | as above, sixteen windows | 40 ps | stuck_tap_flag |
| ramp | 800 MHz | lock at the corner's temperature, cool to −40 °C at 6.6 °C/µs, 100 µs to 125 °C, 100 µs back | bounded | ramp_lock_drops, ramp_error_ps |
| range | 1.4 GHz | 7 µs | bounded | out_of_range_cal_fail, out_of_range_lock |

The cold starts, the ramp and the range run hold the line, its converters and the loop's blocks and leave out
the combiner and the dividers; the line computes t0, t3 and t8 only there (doc/notes/model-run-time.md).

The bench drives the register bus like a host, through flip-flops on the falling clk_div8 edge: a write of CTRL
with the mode and the start bit opens a window, and STATUS and COUNT are read 2.85 µs later. A stuck tap holds
the combiner's copy of one tap high or low for one window in 4x mode, and the dead output holds the combiner
output low. The loop keeps its own taps, so lock is not lost in these windows.

The adc bridges time a tap edge to the next time point. In the bounded runs the line ends a time step 0.5 ps
after each rising crossing of t0 and t8, so the detector resolves phase to 0.5 ps, and the ramp's figure is the
largest phase error that the detector saw outside the 200 ns after each band step, plus 0.5 ps. The phase
error is the difference of the pump's UP and DN pulses averaged over four periods. Counting needs no such
resolution, and the monitor runs, in which the combiner times both crossings of every tap, take fixed 40 ps
steps.

Temperature is the line's temp node, so the ramp runs at the corner's process and supplies. Every other run
holds the node at the corner's temperature. At tt the fitted line moves by only 0.5 % in delay at vmid from
−40 to 125 °C, so vctrl stays within 10 mV and the ramp makes no band step. At tt the ramp therefore does
not exercise drift tracking.

## Run time

doc/notes/model-run-time.md gives the run time of each part: 10.7 CPU minutes at tt, 9.9 at ss and 12.4 at ff
on a shared machine, of which the line card takes about four.

The figure procedures have known-answer tests on synthetic probe columns: `tclsh benches/model.tcl -selftest`.
