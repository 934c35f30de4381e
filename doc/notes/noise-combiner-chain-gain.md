# Combiner noise at DC balance

The noise bench first took the current noise of every combiner device at the combiner's output node, with the combiner held at DC bias points across its output transition. The output swings through its whole range while t0 moves by about 0.5 mV, so at balance the chain from the tap input pairs to the output has a gain near 1000. The noise of the earlier levels then reaches the output node through that gain.

At tt the output node's current noise read 9.3e-18 A²/Hz at balance against 3.2e-23 A²/Hz with the output switched. With it the combiner gave 12.2 ps per edge and 3.13 ps of the 3.23 ps total, over the specification's 2.5 ps.

An output edge passes each level in some tens of ps, and no level sees the DC gain of the levels after it in that time. The figure was therefore an artefact of the bias point, not a property of the circuit.

## Fix

- The kicked output node takes the noise of the output level alone (xorout and the followers that drive it).
- The tap input pair is referred to its own input and divided by the tap's slope, as the converter is, because the tap edge is slow enough for the pair to follow it quasi-statically.
- The mux and the two inner AND levels are not kicked. Each is taken to add as much variance as the output level, since they are the same kind of gate at similar loads.

At tt the combiner now reads 82 fs per edge from the output level and 251 fs from the input pair, 300 fs per edge in all, and 0.076 ps of the 0.82 ps total.

Kicks on the inner nodes would replace the assumption for the inner levels. They cost a longer kick run, which the bench's CPU budget does not hold at present.

Runs: `signoff sim signoff/titdll.toml noise --corner tt --out build/noise/tt`, with the earlier device selection for the first figures. Kicks on the extraction, device noise on the schematic.
