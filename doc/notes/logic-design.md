# Logic

The logic (rtl/*.sv, top titdll_logic) divides the reference clock by 8, brings the detector's samplers into its own clock domain, runs the start-up sequence and the band search, watches lock and the window comparator, counts the monitor clock and serves the register bus. Every decision is taken on clk_div8 (about 10 ns). It is written in synthesisable SystemVerilog for sg13g2_stdcell and has 114 flip-flops.

| File | Module | Contents |
|---|---|---|
| rtl/titdll_logic.sv | titdll_logic | divider, sampler capture, synchronisers, registers, read multiplexer |
| rtl/titdll_sequencer.sv | titdll_sequencer | bias wait, band search, lock and loss of lock, drift tracking, cal_fail and range alarm |
| rtl/titdll_monitor.sv | titdll_monitor | monitor window, mon_clk counter |
| rtl/titdll_sync.sv, rtl/titdll_reset_sync.sv | | two-flop synchroniser, reset synchroniser |

## Ports

| Port | Dir | Analog net | Description |
|---|---|---|---|
| clk_ref | in | refclk | reference from the detector, 760 to 840 MHz |
| rst_n | in | rst_n | asynchronous reset, active low |
| clk_div8 | out | | clk_ref / 8, logic and register bus clock |
| el, harm, wa, wb | in | el, harm, wa, wb | detector samplers, change just after the rising reference edge |
| tlo, thi | in | tlo, thi | window comparator, asynchronous |
| mon_clk | in | mon_clk | output / 32, asynchronous |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | | register writes on the rising clk_div8 edge |
| reg_rdata[7:0] | out | | read data of reg_addr, combinational |
| lock | out | | lock flag |
| band[2:0] | out | band0..2 | band code, higher code is more current and less delay |
| mode[1:0] | out | m0, m1 | 0 is 1x, 1 is 2x, 2 is 4x |
| hold | out | hold | pump held with vctrl at 0.6 V |
| pfd_en | out | en | detector enable |

Every output except reg_rdata comes straight from a flip-flop.

## Clocks and reset

clk_div8 is bit 2 of a 3-bit counter on clk_ref, so it is a flop output with 50 % duty. The samplers change just after the rising reference edge, so the logic takes them on the falling clk_ref edge, with about half a period either side. A second clk_ref register copies them when the counter is at 7. That copy changes four reference periods before and after every rising clk_div8 edge, and the sequencer reads it on clk_div8. tlo and thi pass through two-flop synchronisers on clk_div8.

rst_n resets every flip-flop asynchronously. The clk_ref and clk_div8 domains release through their own reset synchronisers, two clock edges after rst_n rises, and clk_div8 stays low until the clk_ref domain is released. The clk_div8 synchroniser is reset from the clk_ref reset rather than from rst_n, so that a simulation which starts with rst_n already low resets this domain too (logic-reset-from-time-zero.md). Register writes in the first two clk_div8 cycles after that are lost, since the bus registers are still in reset. The mon_clk counter is reset by the monitor's clear flip-flop (see Monitor).

Constraints that the flow needs:

- clk_ref at 840 MHz (1.19 ns), and clk_div8 as a clock generated from bit 2 of the divider, divided by 8.
- The path from the falling-edge sampler register to the held copy is half a clk_ref period.
- The held copy to the clk_div8 domain has four reference periods of setup and of hold, although a tool sees one period. A hold fix there costs nothing but buffers.
- mon_clk (up to 100 MHz) is asynchronous to both. The gate crosses into it through a synchroniser, and the count crosses back only 16 clk_div8 cycles after the gate has closed, when it is static, so both can be false paths.
- tlo and thi are asynchronous inputs.

## Sequencer

| State | Cycles | hold | pfd_en | What happens |
|---|---|---|---|---|
| BIAS | 100 | 1 | 0 | bias wait of 1 µs, band at code 4 |
| SETTLE | 16 | 1 | 0 | trial code on the band DAC, 160 ns |
| SAMPLE | 16 | 1 | 0 | 16 samples of el and harm, then the decision on one bit |
| TRACK | until reset | 0 | 1 | loop closed, lock, drift tracking, time-out before the first lock |
| FAIL | until reset | 1 | 0 | calibration failed, lock low |

The band is a register of its own, loaded from the search code or the override one cycle later, and the loop closes on the edge that loads the searched code into it (logic-band-register.md).

## Band search

The search is a successive approximation over the three bits, from code 4, in three trials of SETTLE and SAMPLE (0.96 µs). A trial reads too fast when more than 8 of its 16 el samples are 1 and no more than 8 harm samples are 1. Too fast clears the bit under trial, and anything else keeps it. Since the delay falls as the code rises, the search ends at the highest code whose delay at vmid is at least T, or at code 0 when every code is too fast.

The samplers give only the sign of D − T at vmid, so the search cannot tell which of the two codes around T is nearer. It keeps the slow one. The delay at vmid is then between T and (7 + code)/(6 + code) · T, at most 1.17 T, when the loop closes. The detector picks the right first pair for every late feedback up to 1.45 T at tt, ss and ff (pfd-enable-margin.md), but not below about 0.8 T, so the slow side is the safe one. If the slow code holds the lock point above x = 1.14, the upper comparator trips and the band steps up once, as with the DR-13 reference below. The budget's drift step covers that step.

The early/late sampler reads a line faster than T/2 as too slow. A line that fast at code 4 (R·C at 0.45 of its typical value at 800 MHz, far outside the ±20 % spread) sends the search to code 7. The loop then drives vctrl to its floor, the lower comparator steps the band inward to code 0, and the lower trip at code 0 sets cal_fail (case fail_aliased_line). Lock is never asserted on the way, because no code reaches the window at x = 0.8.

## Lock and loss of lock

The sequencer reads one sample of wa, wb and harm a clk_div8 cycle. A sample is inside the window when wa and wb are 1 and harm is 0. Lock is asserted on the 16th consecutive sample inside and drops on the 4th consecutive sample outside. Lock can come back after a loss, with 16 more samples inside.

## Drift tracking and failures

A comparator output that reads 1 on two consecutive samples is a trip. thi asks for more current and tlo for less. The band steps one code in the direction asked, and a hold-off of 20 cycles (200 ns) follows, during which trips are ignored and neither lock nor loss of lock is counted. With a trip that persists, steps come every 22 cycles.

| Trip | Before the first lock | After the first lock |
|---|---|---|
| thi at code 0 to 6, tlo at code 1 to 7 | band steps | band steps |
| thi at code 7, tlo at code 0 | cal_fail | range alarm, no step |
| any other trip with the band override on | no step, the time-out decides | range alarm, no step |

cal_fail is set, and the sequencer goes to FAIL, on an outward trip at an end code before the first lock, on harm reading 1 on two consecutive samples after the search and before the first lock, or when no lock has come 200 cycles (2 µs) after the loop closed. After the first lock a harm reading is a sample outside the window, so it drops lock instead. cal_fail and the range alarm stay set until reset.

## Monitor

A start (CTRL bit 2) or a write of a new mode begins a window and aborts one in flight. Its steps, in clk_div8 cycles from the write:

| Cycle | Step |
|---|---|
| 0 | done and flag cleared, counter clear held |
| 2 | counter clear released |
| 4 to 259 | gate high, 256 cycles |
| 276 | count latched, done set, flag computed, counter clear held again |

The clear flip-flop is set in reset and whenever no window runs, and it resets the mon_clk domain asynchronously. The counter therefore reads 0 whatever mon_clk does, and leaves its reset only on a clk_div8 edge while the gate is low, when no mon_clk edge can change it. In the mon_clk domain the gate passes two flip-flops, and the 9-bit counter counts rising mon_clk edges while the synchronised gate is high, saturating at 511. The latch comes 16 cycles after the gate closes, later than two mon_clk periods at 25 MHz, so the count is static when it is read. A dead output leaves it at 0.

The expected count is 64, 128 or 256 for 1x, 2x and 4x, and the flag is set when the count is more than 1 away from it. Since every mode change restarts the window, the count is always compared with the mode it was taken in (DR-11). A write of mode 3 leaves the mode unchanged.

## Registers

| Register | Address | Bits |
|---|---|---|
| CTRL | 0 | 1:0 mode (reset 2, 4x), 2 write 1 to start a window, reads 1 while a window runs |
| BAND | 1 | 7 override enable, 6:4 override band, 2:0 band in use (read only) |
| STATUS | 2 | 0 lock, 1 cal_fail, 2 range alarm, 3 monitor done, 4 monitor flag (read only) |
| COUNT | 3 | monitor count 7:0 (read only) |
| COUNT | 4 | 0 monitor count bit 8 (read only) |

Other bits and addresses read 0. Every field resets to 0 except the mode, which resets to 4x, and the band in use, which reads 4 until the search moves it. With the override on, the band register takes the override band, the search and drift steps no longer move it, and the code under tracking follows the override, so tracking continues from it once the override is released. An override written before the bias wait ends, or during the search, skips the rest of the search, and the loop closes on the override band right after the bias wait (logic-band-override.md).

## Testbench

tests/logic/logic_tb.sv closes the loop around a plant of the line, detector, pump and comparator, updated on every reference edge.

- Line delay D = 11.25 ns · R·C · (1 − 1e-4 · (temperature − 27)) / ((6 + code) · x), so 800 MHz locks in code 3 at x = 1. R·C and the temperature are case parameters, and the temperature term stands for the residual slope of R_sw · C.
- x = 1 + 0.2 · (vctrl − 0.6)/0.25, saturating at 0.8 and 1.2.
- The detector pairs each reference edge with the nearest feedback edge, so a line near 2T locks there. The pump moves vctrl by 0.1 mV/ps of phase error, scaled by (6 + code) · x / 9, which corrects 10 % of the error a cycle at the lock point. vctrl is held at 0.6 V while hold is high.
- el, wa, wb and harm come from the delay, the period and a 60 ps window, 50 ps after each reference edge, with ±1 ps of uniform jitter from a fixed seed.
- The comparator trips at x = 0.86 and 1.14 with 5 mV of hysteresis.
- mon_clk is the reference times the mode's factor over 32, with its own phase, and can be dead (low or high) or off frequency.

| Case | Checks |
|---|---|
| cold_760, cold_800, cold_840, cold_800_hot, cold_800_cold | lock within 5 µs of reset, held 2 µs with x inside the window, STATUS |
| cold_760_rc_high, cold_760_rc_low, cold_840_rc_high, cold_840_rc_low | the same with R·C at 1.2 and 0.8; at 760 MHz and 0.8 the lock point of code 0 is at the upper trip, and the band steps once to code 1 |
| fail_slow_line, fail_fast_line, fail_aliased_line | R·C 1.8, 0.567 and 0.45: cal_fail, lock never asserted, pump held |
| harmonic_1400 | 1.4 GHz: the search ends at code 7 through the harm override, cal_fail, no lock (DR-4) |
| harm_after_search | harm held at 1 once the loop closes: cal_fail, no lock |
| lock_timeout | wa held at 0: cal_fail 2 µs after the loop closed |
| dr13_770_rc_low | 770 MHz with R·C 20 % low: search at code 0, one inward step to 1, lock, no cal_fail (DR-13) |
| inward_code0_locked, inward_code7_locked | R·C drifts after lock so that thi trips at code 0 and tlo at code 7: one inward step each, lock held |
| range_alarm_code7 | outward trip at code 7 after lock: range alarm, no step, no cal_fail |
| drift_up, drift_down_blanking | R·C ±20 % after lock: one step, lock held; the second runs a slow pump so that the loop is outside the window for more than 4 samples of the hold-off |
| holdoff_spacing | thi held after lock: steps 22 cycles apart up to code 7, then the range alarm |
| loss_of_lock | up to 3 samples outside keep lock, 4 drop it, 16 inside bring it back |
| harm_after_lock | harm after the first lock drops lock without cal_fail |
| monitor_modes | counts of 64, 128 and 256, no flag |
| mode_change_count | a 4x window aborted by 1x, and 1x written 2 cycles after a 4x gate closes: count 64 and no flag (DR-11) |
| dead_output | mon_clk stuck low, stuck high, and stopped in mid-count: count 0 and flag (DR-5) |
| fast_output | 2.5 times too fast saturates at 511, 4 % fast in 1x flags |
| reset_in_lock | reset during lock returns every output to its reset value, and the loop locks again |
| band_override | the override band is driven and read back, spare addresses read 0, mode 3 is ignored |
| override_skips_search | an override written in the bias wait: no search state, the loop closes on the override band within 1.1 µs of release and locks within 1.6 µs |

benches/logic.tcl lints the RTL with Verilator -Wall (a warning stops the bench), builds the bench with Verilator and runs each case as its own simulation in $SIGNOFF_DIR (build/logic without it). It prints `failures` and `cases`, lists the failed cases by name, and exits non-zero when the build fails or a case gives no verdict. A case that fails stays in the list.

benches/reset.tcl runs tests/logic/reset_tb.sv in Icarus with zero delays, with the clocks running from time zero and reg_addr stepping through all sixteen addresses. rst_n is low from time zero with no edge, and every output bit is sampled 1 ps after each clk_ref edge from 2.5 ns on, through the release and 3 µs of operation. A second reset then falls during operation, with a sample 1 ps after it, and the run ends 1 µs after its release. The bench prints `unknown_outputs`, the number of output bits that were ever X or Z. Copies of the RTL with the reset taken off the monitor's count register, off the lock flop, or with the clk_div8 reset synchroniser on rst_n read 8, 2 and 16.

## Results

| Run | Figure |
|---|---|
| `signoff sim signoff/titdll.toml logic --corner tt` | failures = 0, cases = 30, 31 CPU s (about 22 s of it the Verilator build) |
| `signoff sim signoff/titdll.toml reset --corner tt` | unknown_outputs = 0, 1.1 CPU s |
| cold start, from reset release | lock at 2.29, 2.14 and 2.04 µs at 760, 800 and 840 MHz, 2.52 µs with the DR-13 step, 2.64 µs at the slowest (760 MHz, R·C 0.8, one step) |
| Yosys read_slang, synth, dfflibmap and abc on sg13g2_stdcell_typ_1p20V_25C | 521 cells, 114 sg13g2_dfrbpq_1, 9509 µm² |

We ran the bench on scratch copies of the RTL, each with one fault, and each fault made cases fail:

| Fault | Failed cases |
|---|---|
| an inward trip at an end code taken as a failure | dr13_770_rc_low, cold_760_rc_low |
| a hold-off of one cycle | dr13_770_rc_low, inward_code0_locked, inward_code7_locked, drift_up, drift_down_blanking, holdoff_spacing |
| no restart on a mode change | mode_change_count |
| a counter cleared on mon_clk instead of from clk_div8 | mode_change_count, dead_output |
| no harm override in the search | harmonic_1400 |
| no harm veto on lock | harm_after_lock |
| loss of lock after one sample | loss_of_lock |
