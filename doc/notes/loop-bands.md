# Bias run of the loop bench in every band

The loop bench prepares its lock band with two decks. The line state deck ramps the supplies of the line and
its loads from zero in 1 µs with the combiner behavioural, and the bias deck finds the operating point of the
line view with the end state of that ramp as its node set, then sweeps vctrl for the pump bias and takes the
bandwidth from vctrl to the load gates. In a run that the search sent to band 6 at ss, the bias deck found no
operating point at any shunt, and the bench ended without a figure. The search can pick any band, so we run
both decks in all eight bands at tt, ss and ff with `make bands`, which records the results in
doc/results/bands.md.

## Failure

We reproduced the failure with `TITDLL_BANDS=6 signoff sim benches/bands.toml bands --corner ss`, on the
extraction's line view. The bias deck failed at 1 Tohm, 10 Gohm and 1 Gohm, both at vctrl 0.6 V and at
vmid (0.6117 V). ngspice reported
a NaN from the temperature limiting function in its first Newton steps, and then dynamic gmin, true gmin,
source stepping and the transient operating point all failed.

The node set held every node of the state ramp, but the two decks are not the same circuit. The ramp carries
the behavioural combiner, and the bias deck carries the combiner's input pairs and muxes of the extraction,
whose nets come from the output path's own run. Of the bias deck's nodes, 76 had no node set:

- the internal nodes (s1, t) of the 18 npn13G2 of the input pairs on t0 to t8, the combiner's and its dummy's,
- the thermal nodes (dt) of 40 rppd load and bias resistors of the same two.

Newton starts them from zero, and in these bands its first steps from there reach the NaN of the
self-heating branch of npn13G2 (combiner-operating-point.md).

We then ran the bias deck as it was on the states that the bands bench wrote for every band at the corner's
vmid, at 10 Gohm and then
1 Gohm, as the loop bench tries them. It found no operating point in three bands:

| Corner | Bands without an operating point | Bands found |
|---|---|---|
| tt | none | 0 to 7 at 10 Gohm |
| ss | 5, 6 and 7 | 0 to 4 at 10 Gohm |
| ff | none | 0 to 7 at 10 Gohm |

At ss band 5 at 10 Gohm, ngspice went on after a failed operating point and measured 1109 MHz, where the
band reads 144 MHz. The bench does not take that figure, because the log's "could not be simulated" fails the
deck.

## Fix

`loop::bias_deck` now runs a 20 ns transient of its own circuit before the bias run. The transient's
operating point holds every node of the line state (.ic), so Newton solves only the nodes that the state
lacks, with the rest of the circuit pinned near its running bias. The end state of that transient holds
every node of the bias deck, and it is the node set of the bias run. The loop bench gains this through the
same procedure.

With the fix every band at every corner finds its operating point at 10 Gohm, the shunt at which the loop
bench starts its bias run. In the 21 bands that the old deck also solved, the bandwidth agrees to the four
digits printed and the pump bias sweep to a relative 6e-7, so the fix moves no figure. The settling run of
band 3 took 1.5, 1.6 and 1.2 CPU s at tt, ss and ff, which each loop bench run now spends once at each corner.

We left the state deck as it was. It starts its ramp from an operating point with every supply at zero, and
it found that point in all 24 runs. A uic on its tran line would also stop the step halvings of
line::simulate_deck, whose pattern reads a tran line without uic.

## vctrl of each band

Each band runs at its corner's vmid, which is the level at which the band search holds vctrl. The first state
of a corner ramps vctrl to 0.6 V, and a state that ends more than 2 mV from vmid runs again at vmid. vmid
came out at 0.6002 V at tt, 0.6117 V at ss and 0.5860 V at ff, and it is the same in every band to the four
digits printed. The loop bench runs its lock band at the vctrl that puts the line 10 ps short of one period,
which lies near its lock point.

## Runs

- `make bands` runs `signoff sim benches/bands.toml bands --corner CORNER --out build/bands/CORNER` at tt, ss
  and ff, and then `tclsh benches/bands.tcl report build/bands doc/results/bands.md`.
- The old bias deck was rerun by hand with ngspice on the states of those runs, with its node set taken
  straight from each state as before.
- A corner took 209, 233 and 271 CPU s at tt, ss and ff, 12 CPU minutes in all. The target is kept out of CI.
