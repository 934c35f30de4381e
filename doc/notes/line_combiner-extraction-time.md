# Simulation time of the extracted block

The first extracted line ramps took 78 s each at tt against about 33 s for the same decks on the block's schematic, which would have taken CI far past its CPU budget. Two things in Magic's flat extraction cost the time:

- Magic extracts every MOS finger as a device of its own, so the block's 125 MOS came out as 571 PSP instances. Joining the fingers that share gate, bulk, length and both diffusion nets, with widths and junction areas summed and ng counting them, took a ramp from 78 to about 60 s.
- Magic keeps the body of each of the 82 rppd as a node that only capacitors reach, 147 fF in all. The kit's rppd model already holds that capacitance, and these weakly tied nodes took another quarter: the same ramp deck ran 52 s with them and 38.5 s without. Lumping every coupling capacitor to ground instead saved only 6 %, so the coupling itself costs little.

layout/extraction.tcl now does both on Magic's netlist, and `make layout` writes the result to build/layout/line_combiner.spice, which both configurations name as the block's extraction. It keeps 5,385 of the 5,530 fF of Magic's netlist.

Runs: `make layout`, then `signoff sim signoff/titdll.toml line --corner tt`; the ramp decks were rerun by hand with ngspice on the three netlists.
