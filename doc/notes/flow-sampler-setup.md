# Setup miss from the falling-edge samplers to held

The routed logic misses setup by 0.114 ns at the slow corner (1.08 V, 125 °C, 5 % derate), on the four paths from sampled[*] to held[*] in `rtl/titdll_logic.sv`. The fast corner has 0.242 ns to spare. Routing and hold are clean.

sampled takes el, harm, wa and wb on the falling reference edge, and held takes sampled on the next rising edge when divide is 7. That is half a reference period, 0.595 ns at 840 MHz, with the enable's mux in it:

| Part of the path at the slow corner, final run | ns |
|---|---|
| launch clock through the cloned clock inverter, later than the capture clock after the reconvergence credit | 0.059 |
| sg13g2_dfrbpq_1 clock to Q | 0.283 |
| sg13g2_mux2_1 (the enable) | 0.180 |
| setup of sg13g2_dfrbpq_1 | 0.188 |

The kit has no falling-edge flop, so the inverter stays in the launch clock, and the flop, mux and setup alone take 0.651 ns. The flow's sizing found no faster pair of cells.

## Attempts

| Attempt | Change | Setup slack, slow corner | Hold slack, worst corner |
|---|---|---|---|
| 1 | stock flow settings of `flow/config.mk` | −0.111 ns | 0.109 ns |
| 2 | ABC mapped for the half period (ABC_CLOCK_PERIOD_IN_PS = 595) | −0.111 ns | 0.109 ns |
| 3 | repair aimed 0.15 ns past zero (SETUP_SLACK_MARGIN = 0.15) | −0.110 ns | 0.114 ns |

In each attempt the flow's repair reported that it could not fix these endpoints (RSZ-0062). Attempts 2 and 3 are the make call of `flow/logic.tcl` with the setting added on the command line, followed by `flow/timing.tcl` at both corners.

The three attempts ran with an SDC that also gave the samplers' reset release a second reference period. We dropped that exception, because the flow meets the release within the half period (0.056 ns of recovery slack at the slow corner). The run of the final files reads −0.1135 ns of setup slack and 0.123 ns of hold slack.

## RTL change that closes it

A rising-edge copy of sampled with no logic in front of it takes the half period, and held loads from that copy over a whole period:

```systemverilog
always_ff @(posedge clk_ref or negedge ref_rst_n)
  if (!ref_rst_n)
    sampled_rise <= '0;
  else
    sampled_rise <= sampled;
```

with `held <= sampled_rise` in place of `held <= sampled`. held then carries the sample one reference period older and still changes on the same edge, four reference periods from either clk_div8 edge.

The change is in `rtl/titdll_logic.sv`. With it the flow routes with no violation, and the worst setup slack is 0.0226 ns at the slow corner, on the samplers' reset release, and 0.2517 ns at the fast corner. The worst hold slack is 0.1171 ns, at the fast corner. The block has 743 cells and 39,054 µm². The logic bench (31 cases, no failure) and the reset test (no unknown output) pass on it. The run took 4.7 CPU minutes, because the router needs more iterations than before.

Reproduce with `signoff sim signoff/titdll.toml flow --out build/flow/sim` and read `timing_slow.paths` in its run folder. The logic bench and reset test are `signoff sim signoff/titdll.toml logic` and `reset`.
