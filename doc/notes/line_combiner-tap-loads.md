# Tap wiring and the stage capacitor

The schematic gave each tap 83 fF of MIM and 20 fF of estimated wire. The first drawn block put 157 to 161 fF of wiring on every tap: about 54 fF in the stage cell's own metal3 tracks, which ran its whole width, about 37 fF in the channel between the two columns of the folded line, with a grounded shield beside every line, and the rest in a 350 um bus fanning out to tap pins 65 um apart on the first combiner. With the 83 fF MIM still in place, the extracted line no longer passed the reference in band 0 at tt.

We made three changes:

- The stage now has its pair and loads on the channel side, and each output runs one track from the pair to that edge, p and n of the same length. The stage alone extracts 14.0 and 14.4 fF on outp and outn (43.4 and 42.4 before).
- The channel keeps p and n 2 um apart and the pairs 4 um apart, with a grounded line only at each end, and the bus levels sit 2 um apart. At that pitch a level and a riser carry about the same capacitance per um, so padding every tap to one length also makes the loads equal.
- With the combiner's tap pins 1.6 um apart (doc/notes/line_combiner-fast-nets.md), a tap's riser ran 0.8 um beside another tap's riser over 20 um and the taps spread from 80.5 to 84.6 fF. Risers are now kept 1.7 um apart, and dead ends on the bus levels (tap_trim, fitted by layout/tap_trim.tcl) bring every tap to the same load. The grounded levels of the combiner's tap band had floated, because their gnd riser began above the band; it now runs down to it.

The taps now carry 78.9 to 80.9 fF each, 27 to 29 fF of it between p and n, with total plus p to n capacitance even to 0.4 fF (doc/notes/line_combiner-pulse-swing.md). An extraction with the trimmed line, the first combiner, 66 fF taps and an 18 fF MIM gave the line at tt from 487.7 to 1191.7 MHz, against 476.5 to 1169 MHz for the schematic with the 83 fF MIM and 20 fF of wire. The second combiner adds about 16 fF to each tap, so the stage now has no MIM: the tap wiring is its node capacitance. The MIM had tracked the kit's capacitor corners and the wiring does not, because the extraction is one nominal corner; the bands must hold that spread.

Runs: `make layout`, then `signoff run signoff/line_combiner.toml --only drc,lvs,pex` and the sums of the capacitors on each tap of build/extracted/line_combiner.spice; the line range with `signoff sim signoff/titdll.toml line --corner tt`.

## Load gates against the tail bias

The folded line first ran its vpg and vtb straps side by side over every stage, and the extraction held 73 fF between them. The load gates move with vctrl through the replica amplifier, and the tail bias follows them through that capacitance, so the bandwidth from vctrl to vpg fell at ss from 139 MHz (schematic) to 59 MHz, below the 60 MHz of the row line_vctrl_bandwidth, and at tt to 64 MHz. Removing the capacitors of either net alone brought it back to 143 MHz. The vcc strap now runs between the two, which leaves 30 fF between them, and the bandwidth at ss is 81 MHz at band 0 and vwlo, the lowest point.

Runs: `signoff sim signoff/titdll.toml line --corner ss`; the bandwidth deck of that run rerun with ngspice on the netlist before and after the change.
