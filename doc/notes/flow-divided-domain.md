# Hold misses where the reference domain feeds clk_div8

The first routed run read a hold slack of −0.906 ns at the slow corner and −0.386 ns at the fast one, with a removal slack of −0.424 ns at the slow corner. Every miss was a path from the clk_ref domain into clk_div8:

| Path | Check | Slow corner |
|---|---|---|
| held[*] to the sequencer's sample register (el_q, harm_q, wa_q, wb_q) | hold | −0.906 ns |
| ref_reset.rst_sync_n to the RESET_B pins of div_reset | removal | −0.424 ns |

The timer relates the two clocks on the reference edge that starts a clk_div8 period, so it checks hold against that same edge. The clk_div8 tree sits behind the divider flop and its own buffers, 1.31 ns of latency against 0.23 ns for the clk_ref flops at the slow corner, so no path of one flop closes that gap. The flow's hold repair left these paths as they were.

Neither check is the real one. held loads on the reference edge at which divide leaves 7, and clk_div8 rises when divide reaches 4, so held changes four reference periods after one rising clk_div8 edge and four before the next. clk_div8 stands still while ref_rst_n is low, first rises four reference periods after the release, and last rose at least two periods of the reset synchroniser before it. The SDC now states exactly that with multicycle paths:

| From | Setup or recovery | Hold or removal |
|---|---|---|
| held[*] | four reference periods (-setup -start 4) | four periods back (-hold -start 7) |
| ref_reset.rst_sync_n | four reference periods (-setup -start 4) | two periods back (-hold -start 5) |

We read the edges that the timer picks off the path report for each setting, so the hold multipliers are checked and not assumed. With them, the hold slack of the routed block is 0.290 ns at the slow corner and 0.123 ns at the fast one.

Reproduce with `signoff sim signoff/titdll.toml flow --out build/flow/sim` and read `timing_slow.paths` in its run folder.
