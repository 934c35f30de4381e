# Operating points of every band

Written by `tclsh benches/bands.tcl report build/bands doc/results/bands.md`, which `make bands` runs after `signoff sim benches/bands.toml bands --corner CORNER --out build/bands/CORNER` at tt, ss and ff.

Every band at every corner runs the two decks with which the loop bench prepares its lock band (`loop::line_state_deck` and `loop::bias_deck` in `benches/loop.tcl`). The line with its loads ramps up from zero supplies in 1 µs, its end state is joined with the output path's, and the bias run settles for 20 ns from that state before its operating point, the pump bias sweep over vctrl and the bandwidth from vctrl to the load gates at vmid. The sweep steps vctrl by 50 mV from 0 V up to vdd, and its top point is given. The line decks held the extraction's line view of line_combiner and the schematics of the other blocks. vctrl is the corner's vmid as the state run reads it, and a band whose state ended more than 2 mV from its vctrl ran again at vmid. The loop bench runs its lock band at the vctrl that puts the line 10 ps short of one period instead, near its lock point. A band passes when its swing reference starts and the bias run finds an operating point with every figure.

24 of 24 bands found an operating point, and 0 failed.

| Corner | Band | vctrl (V) | vmid (V) | Swing (mV) | Bandwidth at vmid (MHz) | ibp at 0 V, at the top (µA) | Shunt (ohm) | State CPU (s) | Bias CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.6000 | 0.6002 | 249.6 | 134.1 | 74.8, 131.1 at 1.20 V | 1e10 | 15.8 | 5.8 | pass |
| tt | 1 | 0.6002 | 0.6002 | 249.6 | 144.0 | 87.0, 152.4 at 1.20 V | 1e10 | 16.0 | 6.0 | pass |
| tt | 2 | 0.6002 | 0.6002 | 249.6 | 150.3 | 99.1, 173.7 at 1.20 V | 1e10 | 16.2 | 5.4 | pass |
| tt | 3 | 0.6002 | 0.6002 | 249.6 | 154.3 | 111.2, 194.9 at 1.20 V | 1e10 | 16.8 | 5.5 | pass |
| tt | 4 | 0.6002 | 0.6002 | 249.6 | 156.5 | 123.2, 216.1 at 1.20 V | 1e10 | 17.9 | 5.6 | pass |
| tt | 5 | 0.6002 | 0.6002 | 249.6 | 157.3 | 135.3, 237.2 at 1.20 V | 1e10 | 18.1 | 5.6 | pass |
| tt | 6 | 0.6002 | 0.6002 | 249.6 | 156.9 | 147.3, 258.4 at 1.20 V | 1e10 | 18.5 | 5.7 | pass |
| tt | 7 | 0.6002 | 0.6002 | 249.6 | 155.6 | 159.2, 279.4 at 1.20 V | 1e10 | 18.8 | 5.7 | pass |
| ss | 0 | 0.6117 | 0.6117 | 330.8 | 120.0 | 87.8, 153.5 at 1.10 V | 1e10 | 14.4 | 7.4 | pass |
| ss | 1 | 0.6117 | 0.6117 | 330.8 | 129.9 | 102.1, 178.4 at 1.10 V | 1e10 | 14.8 | 7.7 | pass |
| ss | 2 | 0.6117 | 0.6117 | 330.8 | 136.1 | 116.2, 203.2 at 1.10 V | 1e10 | 15.4 | 7.4 | pass |
| ss | 3 | 0.6117 | 0.6117 | 330.8 | 140.1 | 130.3, 227.9 at 1.10 V | 1e10 | 15.9 | 7.8 | pass |
| ss | 4 | 0.6117 | 0.6117 | 330.8 | 142.5 | 144.4, 252.5 at 1.10 V | 1e10 | 16.1 | 7.8 | pass |
| ss | 5 | 0.6117 | 0.6117 | 330.8 | 143.8 | 158.4, 277.0 at 1.10 V | 1e10 | 18.7 | 8.2 | pass |
| ss | 6 | 0.6117 | 0.6117 | 330.8 | 144.1 | 172.3, 301.4 at 1.10 V | 1e10 | 17.8 | 8.5 | pass |
| ss | 7 | 0.6117 | 0.6117 | 330.8 | 143.5 | 186.3, 325.7 at 1.10 V | 1e10 | 17.4 | 8.2 | pass |
| ff | 0 | 0.5860 | 0.5860 | 195.2 | 145.4 | 66.1, 115.5 at 1.25 V | 1e10 | 21.5 | 4.1 | pass |
| ff | 1 | 0.5860 | 0.5860 | 195.2 | 156.1 | 76.8, 134.3 at 1.25 V | 1e10 | 22.0 | 4.7 | pass |
| ff | 2 | 0.5860 | 0.5860 | 195.2 | 162.6 | 87.5, 153.0 at 1.25 V | 1e10 | 23.1 | 4.5 | pass |
| ff | 3 | 0.5860 | 0.5860 | 195.2 | 166.4 | 98.1, 171.7 at 1.25 V | 1e10 | 22.7 | 4.4 | pass |
| ff | 4 | 0.5860 | 0.5860 | 195.2 | 168.0 | 108.7, 190.4 at 1.25 V | 1e10 | 23.2 | 6.4 | pass |
| ff | 5 | 0.5860 | 0.5860 | 195.2 | 168.0 | 119.3, 209.0 at 1.25 V | 1e10 | 23.6 | 4.8 | pass |
| ff | 6 | 0.5860 | 0.5860 | 195.2 | 166.7 | 129.9, 227.6 at 1.25 V | 1e10 | 24.2 | 4.9 | pass |
| ff | 7 | 0.5860 | 0.5860 | 195.2 | 164.2 | 140.5, 246.2 at 1.25 V | 1e10 | 24.9 | 7.1 | pass |

## Run time

CPU seconds of each corner's run, as the bench counts them. The output path's state runs once a corner, and a state that ended away from vmid counts under repeated states.

| Corner | State runs | Bias runs | Output path state | Repeated states | All |
|---|---|---|---|---|---|
| tt | 138 | 45 | 26 | 0 | 209 |
| ss | 130 | 63 | 25 | 14 | 233 |
| ff | 185 | 41 | 24 | 21 | 271 |
