# Line decks on the line view of the extracted block

Once the line and combiner were drawn as one block, every deck that characterises the line (the line bench's ramps, bandwidth and start-up decks, the fit bench's ramps and bias deck, the model bench's line cards and the loop bench's band search, lock band ramp and bias deck) simulated the whole extraction, with the combiner's pulse and OR gates switching at 3.2 GHz. That took the whole CI run of fba2ccc to 240 CPU minutes against the 200 allowed. The operating points were the worst part: the fit bench's bias deck at ss, 22 operating points of the line over band and vctrl, ran 7.3 minutes, because nearly every one of them failed dynamic gmin stepping and was found by true gmin stepping.

Cause: the combiner reaches a tap only through its input pair (the tap drives the pair's bases) and, one level on, through the tap muxes on that pair's collectors. The followers, the pulse and OR gates and the output XOR lie two levels and more from any tap, yet they hold most of the block's HBTs and its fastest edges, and their operating point is what gmin stepping struggled with.

Fix: line::view in benches/line.tcl writes the netlist of the line decks once a run: the extraction with every device that reaches a net of the later levels dropped (138 devices, and the 458 wiring capacitors among those nets) and each wiring capacitor from a kept net to a dropped one grounded at its dropped end (549). Every device and wire of the line, the input pairs, the muxes, the combiner's bias and mode decode and the block's output load resistors stay. The combiner bench, the drawn bench and the loop's transistor cycles still run the whole block. TITDLL_LINE_WHOLE=1 puts the whole block back into the line decks.

The line bench at tt on the extraction (circuits of fba2ccc):

| figure | line view | whole block |
|---|---|---|
| f_low_mhz | 475.504 | 475.509 |
| f_high_mhz | 1156.21 | 1156.21 |
| overlap_frac | 0.456157 | 0.456169 |
| tuning_pct | 20.4916 | 20.4924 |
| vctrl_bw_mhz | 95.6765 | 95.6765 |
| lock_vctrl | 0.545389 | 0.545367 |
| k_ns_per_v | 0.934832 | 0.934874 |
| CPU | 4.5 min | 8.5 min |

The runs shared the machine with three others, so the CPU times compare with each other, not with CI. supply_ma, the vcc current of the bandwidth deck, reads 6.47 mA in the view against 11.60 mA whole, because the dropped gates draw no current there; it is no row. In the band 3 ramp of the two runs (ramp3.dat), the 36 rising flights from t0 to t8 differ by at most 0.07 ps. The fit bench's bias deck at ss ran 0.27 minutes in the view, and the whole fit bench at ss 3.6 minutes against 12.6 in the CI run of b6eb1c0.

The loop bench's bias deck is a line deck too, with its node set taken from the line state run. In the view its operating point at tt still failed at 1 Tohm, after 144 CPU s of gmin stepping, and was found at 10 Gohm in another 92 s, because that node set held no node of the combiner's input pairs and muxes. It now also takes those nodes from the output path's state run, which the band search already uses; the same deck then ran at 1 Tohm in 42 s by hand and gave the same pole from vctrl to the load gates (154.31 against 154.30 MHz). In the bench runs it then held at 1 Tohm at tt and ff, but at ss it still failed there after about 100 s and was found at 10 Gohm, so the deck now starts at 10 Gohm, where a node's shunt carries at most 0.25 nA.

Runs: `signoff sim signoff/titdll.toml line --corner tt` and the same with `TITDLL_LINE_WHOLE=1` in the environment; `signoff sim signoff/titdll.toml fit --corner ss`.
