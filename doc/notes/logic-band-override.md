# Band override: the search ran although its result was thrown away

With the BAND override on, the sequencer still waited 1 µs for the bias and then ran the three-bit search,
another 1 µs, before it closed the loop on the override band. The search code was never used: the band
register took the override band throughout. A part whose band is set by software, and the settling run of
bench loop, which starts from a preset band and voltages, waited for a search that could not change anything.

An override written before the bias wait ends now sends the sequencer from the bias wait straight to
tracking, and one written during the search ends it at the next trial's settling time. The loop closes on the
override band right after the bias wait: lock at 1.18 µs after release at 800 MHz in the logic bench, against
2.14 µs with the search (cases override_skips_search and cold_800).

The bias wait is the parameter BIAS_CYCLES of titdll_logic (100 clk_div8 cycles, 1 µs). The product keeps
100. Bench loop builds its co-simulation copy with 1, because its settling run starts from preset node
voltages whose bias has already settled.

Reproduce with `signoff sim signoff/titdll.toml logic --corner tt`.

Two slips on the way. Icarus refused `state <= override ? TRACK : SETTLE` without an explicit cast of the
enum, so the reset test failed to build; the transition is now an if and else. The first version of case
override_skips_search checked the lock time on the clk_div8 edge where wait_lock saw lock, before the
observer had counted the rise, so it read a lock time of 0 and passed for the wrong reason; the case now
waits one more edge and checks that the observer counted exactly one rise.
