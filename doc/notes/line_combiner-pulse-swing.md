# Pulse swing in the drawn combiner

On the first full extraction the 3.2 GHz duty came out at 41 to 48 % at tt (bench drawn, nominal). Probing the final 4x deck showed where the time went: the pulse p0 = a0 · not c0 was already 11 ps short of t1 - t0 at the pulse gate, its high level reached only 164 mV of the 256 mV swing, and the first OR level and the output OR took a few ps more from each pulse. With 1.2 kohm loads and about 35 fF of drawn wiring on every p and q net, a 156 ps pulse does not reach full swing, and a pulse that stops short of its level also falls back sooner.

We doubled the current and halved the load of every gate that carries the short pulses: the four pulse gates and the first OR level at 8 units and 600 ohm, the output OR at 12 units and 400 ohm, and the followers after the pulse gates and the first OR level at four units. The swing is unchanged. A what-if on the extracted netlist with these sizes, before any redraw, gave 46.6 to 51.1 % at tt. The redrawn block (AND leaves with the tails at the ends and the loads in the middle, followers beside the OR gate they drive) gave 47.41, 45.32 and 47.85 % at tt, ss and ff. The gates add about 5 mW at tt.

The pulses still differ by several ps, because the stages of the two columns of the line ran 153.5 and 156 to 160 ps apart at the tt lock point. Their taps carried equal total capacitance, but a tap swings differentially, so its p to n capacitance counts twice, and that differed by 3.3 fF between taps. layout/tap_trim.tcl now evens out total plus p to n capacitance, which brought the effective tap loads from 105.9 to 109.1 fF down to 107.9 to 108.2 fF and the drawn duty to 47.58 % at tt and 45.51 % at ss.

What remains is mostly systematic. A series-gated AND has unequal delays for an output that rises (its last input rising) and one that falls (its first input falling), and an OR built from it with inverted inputs and output has the same two delays the other way round. Each pulse passes one AND and two OR levels, so one level's difference is left in every pulse, larger at ss. Probing the ss final deck gave a mean duty of 46.4 %; doubling the pulse and OR current once more in a what-if on the extracted netlist raised it only to 47.5 %, and doubling the followers alone changed nothing.

Runs: `make layout`, then `signoff sim signoff/line_combiner.toml drawn --corner tt` (and ss, ff); the probes were added by hand to that run's final4x deck.
