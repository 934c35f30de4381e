# Kit devices in the Magic script

- Magic's npn13G2 generator gives a GDS that the kit's KLayout deck refuses. The script reads the kit's own npn13G2 cell from sg13g2_pr.gds after `gds readonly true`, which keeps its layers, and makes the Nx = 2 tail of the stage from KLayout's SG13_dev PCell, written under build/layout by `klayout -zz`. Magic alone extracts one npn with le and we exchanged and its emitter on an inner node; signoff mends both, and the matched netlist reads nx = 2 on the tail.
- Magic writes rppd without the EXTBlock layer (111/0), so LVS found no resistor at all. After writing the GDS, the script adds EXTBlock in a KLayout pass over every rppd cell, grown 0.2 um across and 0.18 um along the resistor poly as in the kit's own cell.
- The rppd generator with its default contact bar broke CntB.h1; `bar 0` keeps it out.
- The MOS generator takes w per finger, not the schematic's total, and its own source and drain vias and joined gates left no room for straps. The script divides w by ng, turns those options off and draws its own vias and metal2 straps.
- An npn must stay 2 um from a PMOS nwell (npnG2.d.NWell); the stage keeps that gap between the pair and its loads.
- A Tcl error in a script run by `magic -dnull -noconsole` still exits 0. The script builds under `catch`, deletes the old GDS first and exits 1, and `make gds` checks that a GDS was written.
- Two builds started together in different folders once failed inside KLayout's npn PCell; builds run one after another never did.

Runs: `make layout`, then `signoff run signoff/line_combiner.toml --only drc,lvs`.
